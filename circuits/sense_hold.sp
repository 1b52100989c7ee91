* fustap offset-loop sense switches
.subckt sense_hold op on senp senn pd vdd vss

* o7 rises to vdd in power-down, so the switches open and the filter keeps the offset it held
* gates at 0 against 0.8 V or more at o7, a few kOhm beside the filter's 1 MOhm
xsp op pd senp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsn on pd senn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends sense_hold
