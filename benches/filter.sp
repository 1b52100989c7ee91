Fustap filter: differential pole of the offset loop's sense filter
.include circuits/bias_tree.sp
.include benches/supply.inc
* sense lines at the stage 7 output common mode, Gm drains into stage 1's loads
vsp senp 0 dc {vdd-0.25} ac 0.5
vsn senn 0 dc {vdd-0.25} ac -0.5
xrp vdd fbp 0 rsil w=0.5u l=25.20u
xrn vdd fbn 0 rsil w=0.5u l=25.20u
xbias iref vbn vbf vdd 0 vg vg vgf vgf 0 vdd bias_tree
xdut senp senn fbp fbn vbn vdd 0 offset_loop

.control
set num_threads=1
ac dec 40 100 10e6
let h = db(v(xdut.fp)-v(xdut.fn))
meas ac pole when h=-3.0103
let pole_khz = pole/1e3
print pole_khz
.endc
.end
