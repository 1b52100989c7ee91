Fustap model: small-signal block runs and the transistor reference
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc

* twenty AC runs each solve the same operating point again, so they skip the first Newton try
.option noopiter
.param vcm_offset=0
vin dp 0 dc 0 ac 1

* the blocks joined as in fustap_core, with every stage node at the top level
xcascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n fg2p fg2n fg4p fg4n fg6p fg6n vbn vbf vdd 0 cascade
xoffset senp senn o1p o1n vbn vdd 0 offset_loop
xbias iref vbn vbf vdd 0 vg vg vgf vgf 0 vdd bias_tree
xcml o7p o7n outp outn vbn 0 vdd vdd 0 cml_output
xwires inp inn o1p o1n o5p o5n o7p o7n outp outn fg2p fg2n fg4p fg4n fg6p fg6n senp senn 0 wires_route

* loop breaks at the feedback gates and the sense inputs
* the inductor keeps every loop closed at DC, so the operating point is the amplifier's own
* rclose closes the AC path; the control section opens it and holds the far side through 1 F
* at its injection source instead (ngspice switches stay open in AC, so these are resistors)
.subckt loop_break near far hold
lkeep near far 1e6
rclose near far 0.01
chold far bottom 1
rhold bottom hold 1e12
.ends loop_break
xb2p o3p fg2p j2p loop_break
xb2n o3n fg2n j2n loop_break
xb4p o5p fg4p j4p loop_break
xb4n o5n fg4n j4n loop_break
xb6p o7p fg6p j6p loop_break
xb6n o7n fg6n j6n loop_break
xbsp o7p senp jsp loop_break
xbsn o7n senn jsn loop_break
vj2p j2p 0 dc 0 ac 0
vj2n j2n 0 dc 0 ac 0
vj4p j4p 0 dc 0 ac 0
vj4n j4n 0 dc 0 ac 0
vj6p j6p 0 dc 0 ac 0
vj6n j6n 0 dc 0 ac 0
vjsp jsp 0 dc 0 ac 0
vjsn jsn 0 dc 0 ac 0

* current injection at each stage node, p - n = 1 A
i1p 0 o1p dc 0 ac 0
i1n 0 o1n dc 0 ac 0
i2p 0 o2p dc 0 ac 0
i2n 0 o2n dc 0 ac 0
i3p 0 o3p dc 0 ac 0
i3n 0 o3n dc 0 ac 0
i4p 0 o4p dc 0 ac 0
i4n 0 o4n dc 0 ac 0
i5p 0 o5p dc 0 ac 0
i5n 0 o5n dc 0 ac 0
i6p 0 o6p dc 0 ac 0
i6n 0 o6n dc 0 ac 0
i7p 0 o7p dc 0 ac 0
i7n 0 o7n dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

* differential shorts, each closed through 1 F for one noise run, so a node shows its own noise only
cshort0 inp short0 1
rshort0 short0 inn 1e12
cshort1 o1p short1 1
rshort1 short1 o1n 1e12
cshort2 o2p short2 1
rshort2 short2 o2n 1e12
cshort3 o3p short3 1
rshort3 short3 o3n 1e12
cshort4 o4p short4 1
rshort4 short4 o4n 1e12
cshort5 o5p short5 1
rshort5 short5 o5n 1e12
cshort6 o6p short6 1
rshort6 short6 o6n 1e12
cshort7 o7p short7 1
rshort7 short7 o7n 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* transistor reference, every loop closed
op
let vos_mv = (v(outp)-v(outn))*1e3
print vos_mv
ac dec 40 100 20e9
let out_re = real(v(outp)-v(outn))
let out_im = imag(v(outp)-v(outn))
wrdata closed.txt out_re out_im
* the default sparse solver, as in the noise bench
noise v(outp,outn) vin lin 1 1e9 1e9
let closed_noise_nv = inoise_spectrum*1e9
print closed_noise_nv

* open every loop
alter @r.xb2p.rclose[resistance] = 1e12
alter @r.xb2p.rhold[resistance] = 0.01
alter @r.xb2n.rclose[resistance] = 1e12
alter @r.xb2n.rhold[resistance] = 0.01
alter @r.xb4p.rclose[resistance] = 1e12
alter @r.xb4p.rhold[resistance] = 0.01
alter @r.xb4n.rclose[resistance] = 1e12
alter @r.xb4n.rhold[resistance] = 0.01
alter @r.xb6p.rclose[resistance] = 1e12
alter @r.xb6p.rhold[resistance] = 0.01
alter @r.xb6n.rclose[resistance] = 1e12
alter @r.xb6n.rhold[resistance] = 0.01
alter @r.xbsp.rclose[resistance] = 1e12
alter @r.xbsp.rhold[resistance] = 0.01
alter @r.xbsn.rclose[resistance] = 1e12
alter @r.xbsn.rhold[resistance] = 0.01

* stage gains, driven from the source; the stage runs share one grid, which holds 10 MHz and 1 GHz
ac dec 10 1e6 10e9
let n0_re = real(v(inp)-v(inn))
let n0_im = imag(v(inp)-v(inn))
let n1_re = real(v(o1p)-v(o1n))
let n1_im = imag(v(o1p)-v(o1n))
let n2_re = real(v(o2p)-v(o2n))
let n2_im = imag(v(o2p)-v(o2n))
let n3_re = real(v(o3p)-v(o3n))
let n3_im = imag(v(o3p)-v(o3n))
let n4_re = real(v(o4p)-v(o4n))
let n4_im = imag(v(o4p)-v(o4n))
let n5_re = real(v(o5p)-v(o5n))
let n5_im = imag(v(o5p)-v(o5n))
let n6_re = real(v(o6p)-v(o6n))
let n6_im = imag(v(o6p)-v(o6n))
let n7_re = real(v(o7p)-v(o7n))
let n7_im = imag(v(o7p)-v(o7n))
let out_re = real(v(outp)-v(outn))
let out_im = imag(v(outp)-v(outn))
wrdata open.txt n0_re n0_im n1_re n1_im n2_re n2_im n3_re n3_im n4_re n4_im n5_re n5_im n6_re n6_im n7_re n7_im out_re out_im
alter vin acmag=0

* node impedances, one node driven at a time
alter i1p acmag=0.5
alter i1n acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(o1p)-v(o1n))
let z_im = imag(v(o1p)-v(o1n))
wrdata z1.txt z_re z_im
alter i1p acmag=0
alter i1n acmag=0

alter i2p acmag=0.5
alter i2n acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(o2p)-v(o2n))
let z_im = imag(v(o2p)-v(o2n))
wrdata z2.txt z_re z_im
alter i2p acmag=0
alter i2n acmag=0

alter i3p acmag=0.5
alter i3n acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(o3p)-v(o3n))
let z_im = imag(v(o3p)-v(o3n))
wrdata z3.txt z_re z_im
alter i3p acmag=0
alter i3n acmag=0

alter i4p acmag=0.5
alter i4n acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(o4p)-v(o4n))
let z_im = imag(v(o4p)-v(o4n))
wrdata z4.txt z_re z_im
alter i4p acmag=0
alter i4n acmag=0

alter i5p acmag=0.5
alter i5n acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(o5p)-v(o5n))
let z_im = imag(v(o5p)-v(o5n))
wrdata z5.txt z_re z_im
alter i5p acmag=0
alter i5n acmag=0

alter i6p acmag=0.5
alter i6n acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(o6p)-v(o6n))
let z_im = imag(v(o6p)-v(o6n))
wrdata z6.txt z_re z_im
alter i6p acmag=0
alter i6n acmag=0

alter i7p acmag=0.5
alter i7n acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(o7p)-v(o7n))
let z_im = imag(v(o7p)-v(o7n))
wrdata z7.txt z_re z_im
alter i7p acmag=0
alter i7n acmag=0

alter ioutp acmag=0.5
alter ioutn acmag=-0.5
ac dec 10 1e6 10e9
let z_re = real(v(outp)-v(outn))
let z_im = imag(v(outp)-v(outn))
wrdata zout.txt z_re z_im
alter ioutp acmag=0
alter ioutn acmag=0

* feedback pairs, each driven at its gates
alter vj2p acmag=0.5
alter vj2n acmag=-0.5
ac dec 10 1e6 10e9
let y_re = real(v(o2p)-v(o2n))
let y_im = imag(v(o2p)-v(o2n))
wrdata pair2.txt y_re y_im
alter vj2p acmag=0
alter vj2n acmag=0

alter vj4p acmag=0.5
alter vj4n acmag=-0.5
ac dec 10 1e6 10e9
let y_re = real(v(o4p)-v(o4n))
let y_im = imag(v(o4p)-v(o4n))
wrdata pair4.txt y_re y_im
alter vj4p acmag=0
alter vj4n acmag=0

alter vj6p acmag=0.5
alter vj6n acmag=-0.5
ac dec 10 1e6 10e9
let y_re = real(v(o6p)-v(o6n))
let y_im = imag(v(o6p)-v(o6n))
wrdata pair6.txt y_re y_im
alter vj6p acmag=0
alter vj6n acmag=0

* offset-loop Gm and filter, driven at the sense inputs
alter vjsp acmag=0.5
alter vjsn acmag=-0.5
ac dec 10 100 1e6
let y_re = real(v(o1p)-v(o1n))
let y_im = imag(v(o1p)-v(o1n))
wrdata sense.txt y_re y_im
alter vjsp acmag=0
alter vjsn acmag=0

* each node's own noise, the node before it shorted, loops open
alter vin acmag=1
alter @rshort0[resistance] = 0.01
noise v(o1p,o1n) vin lin 1 1e9 1e9
let noise_n1 = onoise_spectrum
print noise_n1
alter @rshort0[resistance] = 1e12
alter @rshort1[resistance] = 0.01
noise v(o2p,o2n) vin lin 1 1e9 1e9
let noise_n2 = onoise_spectrum
print noise_n2
alter @rshort1[resistance] = 1e12
alter @rshort2[resistance] = 0.01
noise v(o3p,o3n) vin lin 1 1e9 1e9
let noise_n3 = onoise_spectrum
print noise_n3
alter @rshort2[resistance] = 1e12
alter @rshort3[resistance] = 0.01
noise v(o4p,o4n) vin lin 1 1e9 1e9
let noise_n4 = onoise_spectrum
print noise_n4
alter @rshort3[resistance] = 1e12
alter @rshort4[resistance] = 0.01
noise v(o5p,o5n) vin lin 1 1e9 1e9
let noise_n5 = onoise_spectrum
print noise_n5
alter @rshort4[resistance] = 1e12
alter @rshort5[resistance] = 0.01
noise v(o6p,o6n) vin lin 1 1e9 1e9
let noise_n6 = onoise_spectrum
print noise_n6
alter @rshort5[resistance] = 1e12
alter @rshort6[resistance] = 0.01
noise v(o7p,o7n) vin lin 1 1e9 1e9
let noise_n7 = onoise_spectrum
print noise_n7
alter @rshort6[resistance] = 1e12
alter @rshort7[resistance] = 0.01
noise v(outp,outn) vin lin 1 1e9 1e9
let noise_out = onoise_spectrum
print noise_out
alter @rshort7[resistance] = 1e12
.endc
.end
