* fustap offset-cancellation loop
.subckt offset_loop senp senn fbp fbn vbn vdd vss

* sense filter, 1 MOhm per side with 3.3 pF across, pole near 24 kHz
* the short head segment keeps the long resistor's body capacitance off the last gain stage
xrhp senp hp vss rhigh w=0.5u l=7.4u
xrbp hp fp vss rhigh w=0.5u l=360u
xrhn senn hn vss rhigh w=0.5u l=7.4u
xrbn hn fn vss rhigh w=0.5u l=360u
xcf fp fn cap_cmim w=47u l=47u

* Gm pair, the device whose gate follows senp drains on fbp so the loop is negative
* wide enough for a loop gain of 6 at ss_cold_rlow, where the stage 1 load is lowest
xg1 fbp fp g1 vss sg13_lv_nmos w=32u l=0.3u ng=16
xg2 fbn fn g2 vss sg13_lv_nmos w=32u l=0.3u ng=16

* light degeneration, the range still passes 4 sigma of stage 1 offset
xrdeg g1 g2 vss rsil w=0.5u l=4u

* two tails of four 12 um fingers, 75 uA each against the 16 um tail unit
xt1 g1 vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=4
xt2 g2 vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=4

.ends offset_loop
