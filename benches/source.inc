* 50 ohm per side at vdd - 0.25 V, moved by vcm_offset across the input window
* the bench drives the differential signal on node dp, and vsensep and vsensen carry the pin currents
* route loads at their estimate
.param route_load=1

* a 1 TOhm shunt on every node lets the operating point of the extracted core converge at the cold corners
.option rshunt=1e12

* Newton from the initial guess never converges on the whole amplifier, so the operating point
* starts with gmin stepping, which saves about a third of each operating point
.option noopiter

* 1000 Newton iterations a gmin or source step (100 by default) and 500 a DC sweep point (50): with the
* detector, the level shifters and the power-down switches on the top level, some steps of the stepping
* need more than 100, and mismatch samples at the cold corners were left without an operating point
.option itl1=1000 itl2=500

vcm cm 0 {vdd-0.25+vcm_offset}
ep tp cm dp 0 0.5
en tn cm dp 0 -0.5
rsp tp sp 50 noisy=0
rsn tn sn 50 noisy=0
vsensep sp inp 0
vsensen sn inn 0
clp outp 0 40f
cln outn 0 40f
