Fustap wake: time from the supply at 90 % to the first error-free run of 100 bits
.include circuits/fustap.sp
.include benches/controls.inc
.include benches/prbs7_wake.inc
.param vcm_offset=0 route_load=1
.option rshunt=1e12

* supply ramp from 0 V in 100 ns, the reference current and the input common mode following it
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
bref ref 0 v = {0.103/vdd}*(temper+273.15)/300.15*max(v(vdd), 0)
vrefsense ref refr 0
xrref refr 0 0 rsil w=4u l=285.7u
fref vdd iref vrefsense 1
bcm cm 0 v = max(v(vdd)-0.25+{vcm_offset}, 0)

* 20 mVpp PRBS7 through 50 ohm per side, 40 fF per output
ep tp cm prbs 0 0.5
en tn cm prbs 0 -0.5
rsp tp inp 50 noisy=0
rsn tn inn 50 noisy=0
clp outp 0 40f
cln outn 0 40f
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
* the record covers 300 ns, so a lane that has not woken by about 200 ns fails the bench
* rather than reading a figure; uic starts every node at 0 V with the supply
* a 20 ps ceiling on the step, because ngspice's own choice stopped at a data edge during the ramp
* with "timestep too small" at every corner once the detector and the level shifters were on the top level
tran 10p 300n 0 20p uic
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(outp)-v(outn)
wrdata wake.txt vdd vout
.endc
.end
