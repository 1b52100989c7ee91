Fustap pd wake: time from pd falling to the first error-free run of 100 bits
.include circuits/fustap.sp
.include benches/source.inc
.include benches/prbs7_wake.inc
.param vcm_offset=0 iref_scale=1

* the host gates its reference with pd
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
bref ref 0 v = {0.103*iref_scale}*(temper+273.15)/300.15
vrefsense ref refr 0
xrref refr 0 0 rsil w=4u l=285.7u
bgate vdd iref i = i(vrefsense)*(1-min(max(v(pd_on)/{dvdd}, 0), 1))

* 20 mVpp PRBS7 throughout, pd high from 10 ns to 60 ns
vpd pd_on 0 pwl(0 0 10n 0 10.1n {dvdd} 60n {dvdd} 60.1n 0)
vsquelch squelch_on 0 0
vlvl1 lvl1 0 0
vlvl2 lvl2 0 0
vlvl3 lvl3 0 0
vlink prbs dp 0
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
save v(outp) v(outn) v(pd_on)
* the last 127 bits of the record set the latency, so the lane must be awake by 200 ns
tran 20p 260n 0 40p
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(outp)-v(outn)
let pd = v(pd_on)
wrdata pd_wake.txt pd vout
rusage time
.endc
.end
