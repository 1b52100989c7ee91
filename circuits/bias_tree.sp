* fustap bias tree
.subckt bias_tree iref vbn vdd vss

* reference device, one unit of four 12u/0.5u fingers (100 uA at tt)
* rshift drops about 0.2 V so the reference's VDS sits below the tails', which puts the tails above their
* finger ratio at ss_hot, where the current carries the bandwidth, and nearest it at ss_cold_rlow
xrshift iref dref vss rsil w=0.5u l=140u
xmref dref iref vss vss sg13_lv_nmos w=48u l=0.5u ng=4

* vbn filter against tail switching noise, the tail gates add several pF more
xrfilt iref vbn vss rhigh w=0.5u l=18.4u
xcfilt vbn vss cap_cmim w=20u l=20u

.ends bias_tree
