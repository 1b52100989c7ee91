Fustap startup: power-up ramps and the operating point from both sides
.include circuits/fustap.sp
.include benches/controls.inc
.param vcm_offset=0 ramp=100n route_load=1
.option rshunt=1e12

* supply ramp from 0 V, the reference current and the input common mode following it
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
bref ref 0 v = {0.103/vdd}*(temper+273.15)/300.15*max(v(vdd), 0)
vrefsense ref refr 0
xrref refr 0 0 rsil w=4u l=285.7u
fref vdd iref vrefsense 1
bcm cm 0 v = max(v(vdd)-0.25+{vcm_offset}, 0)
rsp cm inp 50
rsn cm inn 50
clp outp 0 40f
cln outn 0 40f
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

* ramp, then 2 us for the bias and the offset loop to settle
.tran 1n {ramp+2u} uic

.control
set num_threads=1
op
let vbn_op = v(xdut.xcore.vbn)
let vbf_op = v(xdut.xcore.vbf)
let pin_op = v(iref)
let out_op = v(outp)
let vnom = v(vdd)
let vtop = vnom + 0.3
set vnom = $&vnom
set vtop = $&vtop

* from below, the supply swept up from 0 V; from above, swept down from 0.3 V over it
dc vdd 0 $vnom 0.01
let last = length(v(iref)) - 1
let up_mv = 1e3*((abs(v(xdut.xcore.vbn)[last]-op1.vbn_op))+(abs(v(xdut.xcore.vbf)[last]-op1.vbf_op))+abs((abs(v(xdut.xcore.vbn)[last]-op1.vbn_op))-(abs(v(xdut.xcore.vbf)[last]-op1.vbf_op))))/2
dc vdd $vtop $vnom -0.01
let last = length(v(iref)) - 1
let down_mv = 1e3*((abs(v(xdut.xcore.vbn)[last]-op1.vbn_op))+(abs(v(xdut.xcore.vbf)[last]-op1.vbf_op))+abs((abs(v(xdut.xcore.vbn)[last]-op1.vbn_op))-(abs(v(xdut.xcore.vbf)[last]-op1.vbf_op))))/2
let dc_mv = ((dc1.up_mv)+(down_mv)+abs((dc1.up_mv)-(down_mv)))/2

run
let last = length(v(iref)) - 1
let bias_mv = 1e3*((abs(v(xdut.xcore.vbn)[last]-op1.vbn_op))+(abs(v(xdut.xcore.vbf)[last]-op1.vbf_op))+abs((abs(v(xdut.xcore.vbn)[last]-op1.vbn_op))-(abs(v(xdut.xcore.vbf)[last]-op1.vbf_op))))/2
let pin_mv = 1e3*abs(v(iref)[last]-op1.pin_op)
let out_mv = 1e3*abs(v(outp)[last]-op1.out_op)
let pin_out_mv = ((pin_mv)+(out_mv)+abs((pin_mv)-(out_mv)))/2
let ramp_mv = ((bias_mv)+(pin_out_mv)+abs((bias_mv)-(pin_out_mv)))/2
let up_mv = dc1.up_mv
let down_mv = dc2.down_mv
let dc_mv = dc2.dc_mv
print up_mv down_mv dc_mv bias_mv pin_mv out_mv ramp_mv
.endc
.end
