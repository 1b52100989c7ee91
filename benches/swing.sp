Fustap swing: settled differential output for long runs of equal bits
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0

* a long run holds the offset loop where the balanced pattern left it, so both sense inputs
* sit on the last stage's common mode and the loop's own gain drops out; the detector's own offset
* loop is held the same way (closed, its integrator chases the limited DC at o4 and the sweep's
* points lost their operating point at ss, 0 C, 1.08 V)
xdut inp inn outp outn o3p o3n o3p o3n o5p o5n o5p o5n o7p o7n o7p o7n sen sen dprep dpren dsen dsen dloss dloss iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap_core
bsen sen 0 v = (v(o7p)+v(o7n))/2
bdsen dsen 0 v = (v(dprep)+v(dpren))/2

.control
set num_threads=1
* the 20 mVpp input held at either level, and at 40 mVpp to show the output has limited
dc vin -0.02 0.02 0.01
let vout = v(outp)-v(outn)
let swing_mv = (vout[3]-vout[1])*1e3
let limited_mv = (vout[4]-vout[0])*1e3 - swing_mv
print swing_mv limited_mv
.endc
.end
