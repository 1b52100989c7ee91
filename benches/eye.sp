Fustap eye: 20 mVpp PRBS7 at 2.5 Gb/s
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.include benches/prbs7.inc
.param vcm_offset=0
vlink prbs dp 0
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xoffset.fp) v(xdut.xcore.xoffset.fn)
* at most 40 ps between points: against 20 ps the eye height moves by 1.5 mV at tt, 0.3 mV at
* ss_cold_rlow and 2.6 mV at ss_hot on the extracted core, and the jitter by 0.002 UI, in 0.55 of the time
tran 20p 103.4n 0 40p

* offset-loop filter across the measured (second) pattern period
let vfilt = v(xdut.xcore.xoffset.fp)-v(xdut.xcore.xoffset.fn)
meas tran vfilt_start find vfilt at=51.8n
meas tran vfilt_end find vfilt at=102.6n
let vfilt_start_mv = vfilt_start*1e3
let vfilt_end_mv = vfilt_end*1e3
print vfilt_start_mv vfilt_end_mv

set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(outp)-v(outn)
wrdata eye.txt vout
.endc
.end
