Fustap input_cap: capacitance per input pin at 1 GHz
.include circuits/fustap.sp
.include benches/supply.inc
.param vcm_offset=0
vcm cm 0 {vdd-0.25+vcm_offset}
vin dp 0 dc 0 ac 1
ep tp cm dp 0 0.5
en tn cm dp 0 -0.5
rsp tp ip 50
rsn tn in 50
vip ip inp 0
vin_n in inn 0
xdut inp inn outp outn iref vdd 0 fustap
clp outp 0 40f
cln outn 0 40f

.control
set num_threads=1
ac lin 1 1e9 1e9
let yp = i(vip)/v(inp)
let yn = i(vin_n)/v(inn)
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
