* fustap CML output stage
.subckt cml_output inp inn outp outn vbn vdd vss

* pair switches fully on the last stage swing (0.5 V differential), wide for its tail headroom at ss_hot
xm1 outn inp s vss sg13_lv_nmos w=24u l=0.13u ng=12
xm2 outp inn s vss sg13_lv_nmos w=24u l=0.13u ng=12

* 391 ohm x 0.75 mA gives 0.29 V per side, about 590 mVpp differential, with the pole into 50 fF above 4 GHz at tt
xr1 vdd outn vss rsil w=0.5u l=27.7u
xr2 vdd outp vss rsil w=0.5u l=27.7u

* tail, 30 units of 25 uA
xt s vbn vss vss sg13_lv_nmos w=360u l=0.5u ng=30

.ends cml_output
