* fustap tapered gain cascade
.subckt cascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n fg2p fg2n fg4p fg4n fg6p fg6n vbn vbf vdd vss

* seven stages, Vdrop 0.23 to 0.26 V at tt; stages 2 to 6 at 10 uA/um, 1.4 times wider than the taper
* from stage 1 for the gm/Id and the VGS that the tail headroom at 1.08 V needs
* every stage inverts, so the gate on the n side drives the p output
* tails are 16u/0.5u unit fingers of 25 uA at tt, held at their finger ratio by the bias tree's replica
* 16 um rather than 12 um keeps VDSAT 5 mV lower, which the 1.08 V corners need
* the feedback pairs' tails sit on vbf, whose current rises against vbn's from cold to hot
* loads are rsil at 6.73 ohm per square of 0.5 um plus 18 ohm of heads
* each stage carries cross-coupled neutralisation from each input to the output in phase with it,
* 0.95 of the operating-point Cgd at ss_cold (cap wcs), counting the feedback devices on stages 3, 5 and 7

* stage 1, width set by the input capacitance limit after extraction
xm1a o1n inp s1 vss sg13_lv_nmos w=40u l=0.13u ng=20
xm1b o1p inn s1 vss sg13_lv_nmos w=40u l=0.13u ng=20
* 330 ohm, carries 600 uA of the pair and 75 uA of offset Gm, a 0.22 V drop that leaves stage 2's tail its headroom
xr1a vdd o1n vss rsil w=0.5u l=23.20u
xr1b vdd o1p vss rsil w=0.5u l=23.20u
* 48 fingers, 1.2 mA for the noise at ss_hot
xt1 s1 vbn vss vss sg13_lv_nmos w=768u l=0.5u ng=48
xcn1a inp o1p cap_cmim w=3.01u l=3.01u
xcn1b inn o1n cap_cmim w=3.01u l=3.01u

* stage 2
xm2a o2n o1p s2 vss sg13_lv_nmos w=50u l=0.13u ng=25
xm2b o2p o1n s2 vss sg13_lv_nmos w=50u l=0.13u ng=25
* 399 ohm, pair and feedback pair current
xr2a vdd o2n vss rsil w=0.5u l=28.34u
xr2b vdd o2p vss rsil w=0.5u l=28.34u
xt2 s2 vbn vss vss sg13_lv_nmos w=688u l=0.5u ng=43
xcn2a o1p o2p cap_cmim w=3.39u l=3.39u
xcn2b o1n o2n cap_cmim w=3.39u l=3.39u

* stage 3
xm3a o3n o2p s3 vss sg13_lv_nmos w=42u l=0.13u ng=21
xm3b o3p o2n s3 vss sg13_lv_nmos w=42u l=0.13u ng=21
xr3a vdd o3n vss rsil w=0.5u l=42.85u
xr3b vdd o3p vss rsil w=0.5u l=42.85u
xt3 s3 vbn vss vss sg13_lv_nmos w=560u l=0.5u ng=35
xcn3a o2p o3p cap_cmim w=2.27u l=2.27u
xcn3b o2n o3n cap_cmim w=2.27u l=2.27u

* feedback pair from stage 3 back onto stage 2, at 2.9 uA/um for gm/Id and a low VGS at 100 C
* its gates are ports, joined to o3p and o3n one level up so a bench can open the loop
xf2a o2p fg2p f2 vss sg13_lv_nmos w=27u l=0.13u ng=27
xf2b o2n fg2n f2 vss sg13_lv_nmos w=27u l=0.13u ng=27
xtf2 f2 vbf vss vss sg13_lv_nmos w=144u l=0.5u ng=9

* stage 4
xm4a o4n o3p s4 vss sg13_lv_nmos w=36u l=0.13u ng=18
xm4b o4p o3n s4 vss sg13_lv_nmos w=36u l=0.13u ng=18
xr4a vdd o4n vss rsil w=0.5u l=40.17u
xr4b vdd o4p vss rsil w=0.5u l=40.17u
xt4 s4 vbn vss vss sg13_lv_nmos w=480u l=0.5u ng=30
xcn4a o3p o4p cap_cmim w=2.88u l=2.88u
xcn4b o3n o4n cap_cmim w=2.88u l=2.88u

* stage 5
xm5a o5n o4p s5 vss sg13_lv_nmos w=30u l=0.13u ng=15
xm5b o5p o4n s5 vss sg13_lv_nmos w=30u l=0.13u ng=15
xr5a vdd o5n vss rsil w=0.5u l=59.70u
xr5b vdd o5p vss rsil w=0.5u l=59.70u
xt5 s5 vbn vss vss sg13_lv_nmos w=400u l=0.5u ng=25
xcn5a o4p o5p cap_cmim w=1.87u l=1.87u
xcn5b o4n o5n cap_cmim w=1.87u l=1.87u

* feedback pair from stage 5 back onto stage 4
xf4a o4p fg4p f4 vss sg13_lv_nmos w=21u l=0.13u ng=12
xf4b o4n fg4n f4 vss sg13_lv_nmos w=21u l=0.13u ng=12
xtf4 f4 vbf vss vss sg13_lv_nmos w=112u l=0.5u ng=7

* stage 6
xm6a o6n o5p s6 vss sg13_lv_nmos w=26u l=0.13u ng=13
xm6b o6p o5n s6 vss sg13_lv_nmos w=26u l=0.13u ng=13
xr6a vdd o6n vss rsil w=0.5u l=60.89u
xr6b vdd o6p vss rsil w=0.5u l=60.89u
xt6 s6 vbn vss vss sg13_lv_nmos w=336u l=0.5u ng=21
xcn6a o5p o6p cap_cmim w=2.39u l=2.39u
xcn6b o5n o6n cap_cmim w=2.39u l=2.39u

* stage 7, drives the output stage and the offset sense filter
* 1.4 times the taper's current, because its load is the output stage's fixed input
* 10 uA/um like stages 2 to 6, for its tail's headroom at 100 C and 1.08 V
xm7a o7n o6p s7 vss sg13_lv_nmos w=30u l=0.13u ng=15
xm7b o7p o6n s7 vss sg13_lv_nmos w=30u l=0.13u ng=15
xr7a vdd o7n vss rsil w=0.5u l=63.00u
xr7b vdd o7p vss rsil w=0.5u l=63.00u
xt7 s7 vbn vss vss sg13_lv_nmos w=384u l=0.5u ng=24
xcn7a o6p o7p cap_cmim w=1.73u l=1.73u
xcn7b o6n o7n cap_cmim w=1.73u l=1.73u

* feedback pair from stage 7 back onto stage 6
xf6a o6p fg6p f6 vss sg13_lv_nmos w=12u l=0.13u ng=6
xf6b o6n fg6n f6 vss sg13_lv_nmos w=12u l=0.13u ng=6
xtf6 f6 vbf vss vss sg13_lv_nmos w=64u l=0.5u ng=4

.ends cascade
