Fustap bias loop: loop gain of both references by voltage and current injection
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0

* the blocks joined as in fustap_core, with both reference loops opened at the reference gates
xcascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o3p o3n o5p o5n o7p o7n vbn vbf vdd 0 cascade
xoffset o7p o7n o1p o1n vbn vdd 0 offset_loop
xbias iref vbn vbf vdd 0 vg gref vgf gfref 0 vdd bias_tree
xcml o7p o7n outp outn vbn 0 vdd vdd 0 cml_output
xwires inp inn o1p o1n o5p o5n o7p o7n outp outn o3p o3n o5p o5n o7p o7n o7p o7n 0 wires_route

* driver, injection source, junction, sense source, reference gate
vinjm vg jm dc 0 ac 0
vsensem jm gref dc 0
iinjm 0 jm dc 0 ac 0
vinjf vgf jf dc 0 ac 0
vsensef jf gfref dc 0
iinjf 0 jf dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* Middlebrook's double injection, exact whatever the impedances at the break: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
* Tv is the driver side over the gate side under voltage injection, Ti the driver current over the gate current under current injection
alter @vinjm[acmag] = 1
ac dec 20 1e3 10e9
let tvm = -v(vg)/v(gref)
alter @vinjm[acmag] = 0
alter @iinjm[acmag] = 1
ac dec 20 1e3 10e9
let tim = (1 - i(vsensem))/i(vsensem)
let tm = (ac1.tvm*tim - 1)/(ac1.tvm + tim + 2)
let t_re = real(tm)
let t_im = imag(tm)
wrdata main.txt t_re t_im
alter @iinjm[acmag] = 0

alter @vinjf[acmag] = 1
ac dec 20 1e3 10e9
let tvf = -v(vgf)/v(gfref)
alter @vinjf[acmag] = 0
alter @iinjf[acmag] = 1
ac dec 20 1e3 10e9
let tif = (1 - i(vsensef))/i(vsensef)
let tf = (ac3.tvf*tif - 1)/(ac3.tvf + tif + 2)
let t_re = real(tf)
let t_im = imag(tf)
wrdata feedback.txt t_re t_im
.endc
.end
