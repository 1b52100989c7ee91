* 50 ohm per side at vdd - 0.25 V, moved by vcm_offset across the input window
* the bench drives the differential signal on node dp, and vsensep and vsensen carry the pin currents
* route loads at their estimate
.param route_load=1

* a 1 TOhm shunt on every node lets the operating point of the extracted core converge at the cold corners
.option rshunt=1e12

* Newton from the initial guess does not converge on the whole amplifier in ngspice's 100 iterations,
* and with gmin stepping straight away (noopiter) about one mismatch run in a hundred at the cold
* corners had no operating point since the detector joined the top level, whatever the stepping's
* iteration limit; 300 iterations for the first try and for each gmin or source step, and 500 for a
* DC sweep point, converge in every run that failed, for about 2 s more an operating point
.option itl1=300 itl2=500

vcm cm 0 {vdd-0.25+vcm_offset}
ep tp cm dp 0 0.5
en tn cm dp 0 -0.5
rsp tp sp 50 noisy=0
rsn tn sn 50 noisy=0
vsensep sp inp 0
vsensen sn inn 0
clp outp 0 40f
cln outn 0 40f
