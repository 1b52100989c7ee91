Fustap noise: input-referred noise at 1 GHz
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0 ac 1
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
* the default sparse solver; KLU gives wrong .noise results here
noise v(outp,outn) vin lin 1 1e9 1e9
setplot noise1
let input_noise_nv = inoise_spectrum*1e9
print input_noise_nv
.endc
.end
