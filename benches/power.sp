Fustap power: supply power with the reference current, idle input
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
* idle current from a transient, not the operating point
tran 10p 20n
meas tran idd avg i(vdd) from=10n to=20n
meas tran vsupply avg v(vdd) from=10n to=20n
let power_mw = -idd*vsupply*1e3
print power_mw
.endc
.end
