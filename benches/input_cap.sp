Fustap input_cap: capacitance per input pin at 1 GHz
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0 ac 1
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
ac lin 1 1e9 1e9
let yp = i(vsensep)/v(inp)
let yn = i(vsensen)/v(inn)
let cp_ff = imag(yp)/(2*pi*1e9)*1e15
let cn_ff = imag(yn)/(2*pi*1e9)*1e15
print cp_ff cn_ff
let cin_ff = cp_ff
if cn_ff > cp_ff
  let cin_ff = cn_ff
end
print cin_ff
.endc
.end
