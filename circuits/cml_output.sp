* fustap CML output stage
.subckt cml_output inp inn outp outn vbn sq sqb vdd vss

* pair switches fully on the last stage swing (0.5 V differential), wide for its tail headroom at 100 C and 1.08 V
xm1 outn inp s vss sg13_lv_nmos w=28u l=0.13u ng=14
xm2 outp inn s vss sg13_lv_nmos w=28u l=0.13u ng=14

* 391 ohm x 0.625 mA gives 0.245 V per side at tt, with the pole into 50 fF above 4 GHz
* the swing follows the reference's PTAT law, 545 mV differential at tt, 490 mV to 715 mV over the range
xr1 vdd outn vss rsil w=0.5u l=27.7u
xr2 vdd outp vss rsil w=0.5u l=27.7u

* tail, 25 units of 25 uA
xt s vbn vss vss sg13_lv_nmos w=400u l=0.5u ng=25

* cross-coupled neutralisation of the pair's gate-drain overlap, which alone carries o7 into the
* muted output; 2.9 um leaves 13 mVpp there with o7 at full swing (ss_cold) and unloads o7
xcna inn outn cap_cmim w=2.9u l=2.9u
xcnb inp outp cap_cmim w=2.9u l=2.9u

* squelch lifts the common source to vdd, which turns the pair off whatever o7 does
* 16 um keeps it within 0.1 V of vdd with the whole tail at ff_cold
xsqu s sqb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* six units from outn hold the muted output to one side, the switch copied on outp for balance
xsqb outn sq sb vss sg13_lv_nmos w=2u l=0.13u ng=1
xsqd outp vss sb vss sg13_lv_nmos w=2u l=0.13u ng=1
xsqt sb vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=6

.ends cml_output
