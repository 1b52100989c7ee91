* 50 ohm per side at vdd - 0.25 V, moved by vcm_offset across the input window
* vdiff is the differential drive between dp and 0
vcm cm 0 {vdd-0.25+vcm_offset}
ep tp cm dp 0 0.5
en tn cm dp 0 -0.5
rsp tp inp 50 noisy=0
rsn tn inn 50 noisy=0
clp outp 0 40f
cln outn 0 40f
