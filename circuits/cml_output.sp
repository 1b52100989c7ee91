* fustap CML output stage
.subckt cml_output inp inn outp outn vbn vdd vss

* pair switches fully on the last stage swing (0.5 V differential)
xm1 outn inp s vss sg13_lv_nmos w=14u l=0.13u ng=7
xm2 outp inn s vss sg13_lv_nmos w=14u l=0.13u ng=7

* 500 ohm x 0.6 mA gives 0.3 V per side, 600 mVpp differential
xr1 vdd outn vss rsil w=0.5u l=34.82u
xr2 vdd outp vss rsil w=0.5u l=34.82u

* tail, 24 units of 25 uA
xt s vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=24

.ends cml_output
