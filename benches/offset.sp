Fustap offset: residual input offset of one mismatch sample
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0 ac 1
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

* the AC run keeps its operating point as plot op1, which saves a second operating point
.option keepopinfo

.control
set num_threads=1
ac lin 1 100e6 100e6
let gain = mag(v(outp)-v(outn))
let vos = op1.v(outp)-op1.v(outn)
let offset_mv = vos/gain*1e3
print offset_mv
.endc
.end
