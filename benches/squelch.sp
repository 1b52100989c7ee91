Fustap squelch: differential output activity with the output muted
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.include benches/prbs7.inc
.param vcm_offset=0 amplitude=20

* squelch on from the logic, the PRBS7 scaled to the amplitude in mVpp
vdvdd dvdd 0 {dvdd}
vpd pd_on 0 0
vsquelch squelch_on 0 {dvdd}
vlvl1 lvl1 0 0
vlvl2 lvl2 0 0
vlvl3 lvl3 0 0
escale dp 0 prbs 0 {amplitude/20}
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
tran 20p 20n
let vout = v(outp)-v(outn)
meas tran vmax max vout from=8n to=20n
meas tran vmin min vout from=8n to=20n
meas tran vmean avg vout from=8n to=20n
let activity_mv = (vmax-vmin)*1e3
let level_mv = vmean*1e3
print activity_mv level_mv
rusage time
.endc
.end
