Fustap ac: gain, bandwidth, lower cutoff and peaking
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0 ac 1
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
ac dec 40 100 20e9
let g = db(v(outp)-v(outn))
meas ac gain_db find g at=100e6
let g3 = gain_db - 3
meas ac fhi when g=g3 fall=last
meas ac flo when g=g3 rise=1
meas ac gmax max g
let bandwidth_ghz = fhi/1e9
let lower_cutoff_mhz = flo/1e6
let peaking_db = gmax - gain_db
print bandwidth_ghz lower_cutoff_mhz peaking_db
.endc
.end
