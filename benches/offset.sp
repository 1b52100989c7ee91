Fustap offset: residual input offset of one mismatch sample
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0 ac 1
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
op
let vos = v(outp)-v(outn)
ac lin 1 100e6 100e6
let gain = mag(v(outp)-v(outn))
let offset_mv = op1.vos/gain*1e3
print offset_mv
.endc
.end
