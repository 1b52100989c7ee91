* fustap CML output stage
.subckt cml_output inp inn outp outn vbn vdd vss

* pair switches fully on the last stage swing (0.5 V differential), wide for its tail headroom at 100 C and 1.08 V
xm1 outn inp s vss sg13_lv_nmos w=28u l=0.13u ng=14
xm2 outp inn s vss sg13_lv_nmos w=28u l=0.13u ng=14

* 391 ohm x 0.625 mA gives 0.245 V per side at tt, with the pole into 50 fF above 4 GHz
* the swing follows the reference's PTAT law, 545 mV differential at tt, 490 mV to 715 mV over the range
xr1 vdd outn vss rsil w=0.5u l=27.7u
xr2 vdd outp vss rsil w=0.5u l=27.7u

* tail, 25 units of 25 uA
xt s vbn vss vss sg13_lv_nmos w=400u l=0.5u ng=25

.ends cml_output
