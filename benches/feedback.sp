Fustap feedback: loop gain of each active-feedback pair by equal and opposite injection at its gates
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0
* a series source at zero AC closes its loop, so one pair is opened at a time
vinj2p fg2p o3p dc 0 ac 0
vinj2n fg2n o3n dc 0 ac 0
vinj4p fg4p o5p dc 0 ac 0
vinj4n fg4n o5n dc 0 ac 0
vinj6p fg6p o7p dc 0 ac 0
vinj6n fg6n o7n dc 0 ac 0
xdut inp inn outp outn o3p o3n fg2p fg2n o5p o5n fg4p fg4n o7p o7n fg6p fg6n o7p o7n dprep dpren dprep dpren dloss dloss iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* T = -y/x, with x on the gate side and y on the driven side
alter vinj2p acmag=0.5
alter vinj2n acmag=-0.5
ac dec 40 10e6 100e9
let t = -(v(o3p)-v(o3n))/(v(fg2p)-v(fg2n))
let t_re = real(t)
let t_im = imag(t)
wrdata pair2.txt t_re t_im

alter vinj2p acmag=0
alter vinj2n acmag=0
alter vinj4p acmag=0.5
alter vinj4n acmag=-0.5
ac dec 40 10e6 100e9
let t = -(v(o5p)-v(o5n))/(v(fg4p)-v(fg4n))
let t_re = real(t)
let t_im = imag(t)
wrdata pair4.txt t_re t_im

alter vinj4p acmag=0
alter vinj4n acmag=0
alter vinj6p acmag=0.5
alter vinj6n acmag=-0.5
ac dec 40 10e6 100e9
let t = -(v(o7p)-v(o7n))/(v(fg6p)-v(fg6n))
let t_re = real(t)
let t_im = imag(t)
wrdata pair6.txt t_re t_im
.endc
.end
