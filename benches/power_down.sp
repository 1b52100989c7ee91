Fustap power-down: supply currents with pd high, and the detector through the wake-up on a dark input
.include circuits/fustap.sp
.include benches/source.inc
.param vcm_offset=0 iref_scale=1

* the host gates its reference with pd, as the datasheet asks
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
bref ref 0 v = {0.103*iref_scale}*(temper+273.15)/300.15
vrefsense ref refr 0
xrref refr 0 0 rsil w=4u l=285.7u
bgate vdd irefs i = i(vrefsense)*(1-min(max(v(pd_on)/{dvdd}, 0), 1))
virefpin irefs iref 0

* pd high for the operating point, and in the transient from 10 ns to 110 ns
vpd pd_on 0 dc {dvdd} pwl(0 0 10n 0 10.1n {dvdd} 110n {dvdd} 110.1n 0)
vsquelch squelch_on 0 0
vlvl1 lvl1 0 0
vlvl2 lvl2 0 0
vlvl3 lvl3 0 0
vin dp 0 dc 0
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
op
let pd_vdd_ua = -i(vdd)*1e6
let pd_iref_ua = i(virefpin)*1e6
let pd_supply_ua = pd_vdd_ua + pd_iref_ua
let pd_dvdd_ua = -i(vdvdd)*1e6
let pd_iref_pin_mv = v(iref)*1e3
print pd_vdd_ua pd_iref_ua pd_supply_ua pd_dvdd_ua pd_iref_pin_mv

* the logic holds los for 48 refclk cycles after pd falls, so the detector must read the dark
* input as dark from 480 ns on; the record runs to 1 us after pd falls
save v(xdut.xcore.cmp) v(pd_on)
tran 1n 1110n
meas tran cmp_max max v(xdut.xcore.cmp) from=590n to=1110n
let dark_cmp_mv = cmp_max*1e3
print dark_cmp_mv
rusage time
.endc
.end
