Fustap loop: offset-loop gain by equal and opposite injection at both sense inputs
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0
vinjp senp o7p dc 0 ac 0.5
vinjn senn o7n dc 0 ac -0.5
xdut inp inn outp outn o3p o3n o3p o3n o5p o5n o5p o5n o7p o7n o7p o7n senp senn dprep dpren dprep dpren dloss dloss iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap_core

.control
set num_threads=1
ac dec 20 100 100e6
* T = -y/x, with x on the filter side and y on the driven side
let t = -(v(o7p)-v(o7n))/(v(senp)-v(senn))
let t_re = real(t)
let t_im = imag(t)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loop.txt t_re t_im
meas ac t0_db find vdb(t) at=100
print t0_db
.endc
.end
