Fustap psrr: supply ripple to the output, differential and common mode
.include circuits/fustap.sp
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0 iref_scale=1
vin dp 0 dc 0 ac 0

* the supply carries the ripple; the reference current is the host's and stays clean
vdd vdd 0 dc {vdd} ac 1
bref ref 0 v = {0.103*iref_scale}*(temper+273.15)/300.15
vrefsense ref refr 0
xrref refr 0 0 rsil w=4u l=285.7u
fref vdd iref vrefsense 1
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
ac dec 10 1e4 1e9
let differential = mag(v(outp)-v(outn))
let common = mag((v(outp)+v(outn))/2)

* the signal gain at the same frequencies refers the differential ripple to the input
alter @vdd[acmag] = 0
alter @vin[acmag] = 1
ac dec 10 1e4 1e9
let referred = ac1.differential/mag(v(outp)-v(outn))

* largest over 10 kHz to 1 GHz: V/V to the output, and uV at the input per mV of ripple
let supply_differential = vecmax(ac1.differential)
let supply_common = vecmax(ac1.common)
let supply_input_uv = vecmax(referred)*1e3
print supply_differential supply_common supply_input_uv
.endc
.end
