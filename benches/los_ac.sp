Fustap detector ac: gain from the input to the tap and from the tap to the rectifier's inputs
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.param vcm_offset=0

* both loops held at their operating point, as in the level bench, lowest setting
vhold hold 0 0
vhsp hsp 0 0
vhsn hsn 0 0
vhdp hdp 0 0
vhdn hdn 0 0
bsenp senp 0 v = v(hold) > 0.5 ? v(hsp) : v(o7p)
bsenn senn 0 v = v(hold) > 0.5 ? v(hsn) : v(o7n)
bdsenp dsenp 0 v = v(hold) > 0.5 ? v(hdp) : v(dprep)
bdsenn dsenn 0 v = v(hold) > 0.5 ? v(hdn) : v(dpren)
vdvdd dvdd 0 {dvdd}
vpd pd_on 0 0
vsquelch squelch_on 0 0
vlvl1 lvl1 0 0
vlvl2 lvl2 0 0
vlvl3 lvl3 0 0
vdhys dhys 0 0
vin dp 0 dc 0 ac 1
xdut inp inn outp outn o3p o3n o3p o3n o5p o5n o5p o5n o7p o7n o7p o7n senp senn dprep dpren dsenp dsenn
+ dloss dhys iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap_core

.control
set num_threads=1
op
alter vhsp dc = v(o7p)
alter vhsn dc = v(o7n)
alter vhdp dc = v(dprep)
alter vhdn dc = v(dpren)
alter vhold dc = 1
ac dec 50 1e6 1e10

let tap = mag(v(o5p)-v(o5n))
let rectifier = mag(v(dprep)-v(dpren))
meas ac tap_gain find tap at=1e7
meas ac through_10m find rectifier at=1e7
meas ac through_1g find rectifier at=1e9
meas ac tap_1g find tap at=1e9
meas ac through_3db when rectifier=0.7079*through_10m fall=1
meas ac tap_3db when tap=0.7079*tap_gain fall=1
let detector_gain = through_10m/tap_gain
let detector_gain_1g = through_1g/tap_1g
let through_bandwidth_ghz = through_3db*1e-9
let tap_bandwidth_ghz = tap_3db*1e-9
print tap_gain detector_gain detector_gain_1g tap_bandwidth_ghz through_bandwidth_ghz
rusage time
.endc
.end
