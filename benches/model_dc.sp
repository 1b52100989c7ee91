Fustap model: large-signal and offset block runs
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0

* the blocks joined as in fustap_core, with every stage node at the top level
xcascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n fg2p fg2n fg4p fg4n fg6p fg6n vbn vbf vdd 0 cascade
xoffset senp senn gmp gmn vbn vdd 0 offset_loop
* the offset loop's current into stage 1's loads
vgmp gmp o1p 0
vgmn gmn o1n 0
xbias iref vbn vbf vdd 0 vg vg vgf vgf 0 vdd bias_tree
xcml o7p o7n outp outn vbn 0 vdd vdd 0 cml_output
xwires inp inn o1p o1n o5p o5n o7p o7n outp outn fg2p fg2n fg4p fg4n fg6p fg6n senp senn 0 wires_route

* offset loop: closed while v(sensing) is 1, else both sense inputs at the stage 7 common mode
vsensing sensing 0 dc 1
bsenp senp 0 v = v(sensing)*v(o7p) + (1-v(sensing))*(v(o7p)+v(o7n))/2
bsenn senn 0 v = v(sensing)*v(o7n) + (1-v(sensing))*(v(o7p)+v(o7n))/2

* feedback gates: closed while v(closed) is 1, else at the common mode of their node plus their drive
vclosed closed 0 dc 1
vdrive2 drive2 0 dc 0
vdrive4 drive4 0 dc 0
vdrive6 drive6 0 dc 0
bfg2p fg2p 0 v = v(closed)*v(o3p) + (1-v(closed))*(v(o3p)+v(o3n))/2 + v(drive2)/2
bfg2n fg2n 0 v = v(closed)*v(o3n) + (1-v(closed))*(v(o3p)+v(o3n))/2 - v(drive2)/2
bfg4p fg4p 0 v = v(closed)*v(o5p) + (1-v(closed))*(v(o5p)+v(o5n))/2 + v(drive4)/2
bfg4n fg4n 0 v = v(closed)*v(o5n) + (1-v(closed))*(v(o5p)+v(o5n))/2 - v(drive4)/2
bfg6p fg6p 0 v = v(closed)*v(o7p) + (1-v(closed))*(v(o7p)+v(o7n))/2 + v(drive6)/2
bfg6n fg6n 0 v = v(closed)*v(o7n) + (1-v(closed))*(v(o7p)+v(o7n))/2 - v(drive6)/2

.control
set num_threads=1

* stage offsets: every loop closed, no input, so every node stays near balance
op
let offset_n0 = v(inp)-v(inn)
let loop_current = i(vgmp)-i(vgmn)
print offset_n0 loop_current
let offset_n1 = v(o1p)-v(o1n)
let offset_n2 = v(o2p)-v(o2n)
let offset_n3 = v(o3p)-v(o3n)
let offset_n4 = v(o4p)-v(o4n)
let offset_n5 = v(o5p)-v(o5n)
let offset_n6 = v(o6p)-v(o6n)
let offset_n7 = v(o7p)-v(o7n)
let offset_out = v(outp)-v(outn)
print offset_n1 offset_n2 offset_n3 offset_n4 offset_n5 offset_n6 offset_n7 offset_out
let tap_cm = (v(o5p)+v(o5n))/2
print tap_cm

* every stage switched fully by 0.4 V at the input, both ways, every loop open and balanced
alter vclosed dc=0
alter vsensing dc=0
alter vin dc=0.4
op
let high_n1 = v(o1p)-v(o1n)
let high_n2 = v(o2p)-v(o2n)
let high_n3 = v(o3p)-v(o3n)
let high_n4 = v(o4p)-v(o4n)
let high_n5 = v(o5p)-v(o5n)
let high_n6 = v(o6p)-v(o6n)
let high_n7 = v(o7p)-v(o7n)
let high_out = v(outp)-v(outn)
print high_n1 high_n2 high_n3 high_n4 high_n5 high_n6 high_n7 high_out
alter vin dc=-0.4
op
let low_n1 = v(o1p)-v(o1n)
let low_n2 = v(o2p)-v(o2n)
let low_n3 = v(o3p)-v(o3n)
let low_n4 = v(o4p)-v(o4n)
let low_n5 = v(o5p)-v(o5n)
let low_n6 = v(o6p)-v(o6n)
let low_n7 = v(o7p)-v(o7n)
let low_out = v(outp)-v(outn)
print low_n1 low_n2 low_n3 low_n4 low_n5 low_n6 low_n7 low_out

* each feedback pair switched fully by 0.4 V at its gates, alone, no input
alter vin dc=0
alter vdrive2 dc=0.4
op
let high_f2 = v(o2p)-v(o2n)
print high_f2
alter vdrive2 dc=-0.4
op
let low_f2 = v(o2p)-v(o2n)
print low_f2
alter vdrive2 dc=0
alter vdrive4 dc=0.4
op
let high_f4 = v(o4p)-v(o4n)
print high_f4
alter vdrive4 dc=-0.4
op
let low_f4 = v(o4p)-v(o4n)
print low_f4
alter vdrive4 dc=0
alter vdrive6 dc=0.4
op
let high_f6 = v(o6p)-v(o6n)
print high_f6
alter vdrive6 dc=-0.4
op
let low_f6 = v(o6p)-v(o6n)
print low_f6
alter vdrive6 dc=0
.endc
.end
