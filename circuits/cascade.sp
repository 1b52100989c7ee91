* fustap tapered gain cascade
.subckt cascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n fg2p fg2n fg4p fg4n fg6p fg6n vbn vdd vss

* seven stages tapered by h = 1.2 at 11.2 uA/um (gm/Id 12 at tt), Vdrop 0.27 V
* every stage inverts, so the gate on the n side drives the p output
* tails are 4u/0.5u unit fingers of 25 uA, so ratios are finger counts
* loads are rsil at 7.18 ohm per square of 0.5 um, head resistance included
* each stage carries cross-coupled neutralisation from each input to the output in phase with it,
* 0.8 Cgd of the device data at VDS 0.5 V, which is about 0.65 of Cgd at the stage bias

* stage 1, width set by the input capacitance limit
xm1a o1n inp s1 vss sg13_lv_nmos w=44u l=0.13u ng=22
xm1b o1p inn s1 vss sg13_lv_nmos w=44u l=0.13u ng=22
* 460 ohm, carries 487.5 uA of the pair and 100 uA of offset Gm
xr1a vdd o1n vss rsil w=0.5u l=32.00u
xr1b vdd o1p vss rsil w=0.5u l=32.00u
xt1 s1 vbn vss vss sg13_lv_nmos w=156u l=0.5u ng=39
xcn1a inp o1p cap_cmim w=2.75u l=2.75u
xcn1b inn o1n cap_cmim w=2.75u l=2.75u

* stage 2
xm2a o2n o1p s2 vss sg13_lv_nmos w=36u l=0.13u ng=18
xm2b o2p o1n s2 vss sg13_lv_nmos w=36u l=0.13u ng=18
* 540 ohm, pair and feedback pair current
xr2a vdd o2n vss rsil w=0.5u l=37.60u
xr2b vdd o2p vss rsil w=0.5u l=37.60u
xt2 s2 vbn vss vss sg13_lv_nmos w=132u l=0.5u ng=33
xcn2a o1p o2p cap_cmim w=2.51u l=2.51u
xcn2b o1n o2n cap_cmim w=2.51u l=2.51u

* stage 3
xm3a o3n o2p s3 vss sg13_lv_nmos w=30u l=0.13u ng=15
xm3b o3p o2n s3 vss sg13_lv_nmos w=30u l=0.13u ng=15
xr3a vdd o3n vss rsil w=0.5u l=55.71u
xr3b vdd o3p vss rsil w=0.5u l=55.71u
xt3 s3 vbn vss vss sg13_lv_nmos w=108u l=0.5u ng=27
xcn3a o2p o3p cap_cmim w=2.29u l=2.29u
xcn3b o2n o3n cap_cmim w=2.29u l=2.29u

* feedback pair from stage 3 back onto stage 2, loop gain 1.2
* its gates are ports, joined to o3p and o3n one level up so a bench can open the loop
xf2a o2p fg2p f2 vss sg13_lv_nmos w=7u l=0.13u ng=7
xf2b o2n fg2n f2 vss sg13_lv_nmos w=7u l=0.13u ng=7
xtf2 f2 vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=7

* stage 4
xm4a o4n o3p s4 vss sg13_lv_nmos w=26u l=0.13u ng=13
xm4b o4p o3n s4 vss sg13_lv_nmos w=26u l=0.13u ng=13
xr4a vdd o4n vss rsil w=0.5u l=53.72u
xr4b vdd o4p vss rsil w=0.5u l=53.72u
xt4 s4 vbn vss vss sg13_lv_nmos w=92u l=0.5u ng=23
xcn4a o3p o4p cap_cmim w=2.09u l=2.09u
xcn4b o3n o4n cap_cmim w=2.09u l=2.09u

* stage 5
xm5a o5n o4p s5 vss sg13_lv_nmos w=22u l=0.13u ng=11
xm5b o5p o4n s5 vss sg13_lv_nmos w=22u l=0.13u ng=11
xr5a vdd o5n vss rsil w=0.5u l=79.16u
xr5b vdd o5p vss rsil w=0.5u l=79.16u
xt5 s5 vbn vss vss sg13_lv_nmos w=76u l=0.5u ng=19
xcn5a o4p o5p cap_cmim w=1.91u l=1.91u
xcn5b o4n o5n cap_cmim w=1.91u l=1.91u

* feedback pair from stage 5 back onto stage 4
xf4a o4p fg4p f4 vss sg13_lv_nmos w=5u l=0.13u ng=5
xf4b o4n fg4n f4 vss sg13_lv_nmos w=5u l=0.13u ng=5
xtf4 f4 vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=5

* stage 6
xm6a o6n o5p s6 vss sg13_lv_nmos w=18u l=0.13u ng=18
xm6b o6p o5n s6 vss sg13_lv_nmos w=18u l=0.13u ng=18
xr6a vdd o6n vss rsil w=0.5u l=79.16u
xr6b vdd o6p vss rsil w=0.5u l=79.16u
xt6 s6 vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=16
xcn6a o5p o6p cap_cmim w=1.74u l=1.74u
xcn6b o5n o6n cap_cmim w=1.74u l=1.74u

* stage 7, drives the output stage and the offset sense filter
xm7a o7n o6p s7 vss sg13_lv_nmos w=15u l=0.13u ng=15
xm7b o7p o6n s7 vss sg13_lv_nmos w=15u l=0.13u ng=15
xr7a vdd o7n vss rsil w=0.5u l=115.70u
xr7b vdd o7p vss rsil w=0.5u l=115.70u
xt7 s7 vbn vss vss sg13_lv_nmos w=52u l=0.5u ng=13
xcn7a o6p o7p cap_cmim w=1.59u l=1.59u
xcn7b o6n o7n cap_cmim w=1.59u l=1.59u

* feedback pair from stage 7 back onto stage 6
xf6a o6p fg6p f6 vss sg13_lv_nmos w=3.5u l=0.13u ng=7
xf6b o6n fg6n f6 vss sg13_lv_nmos w=3.5u l=0.13u ng=7
xtf6 f6 vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=3

.ends cascade
