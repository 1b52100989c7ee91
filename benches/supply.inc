* supply and the bench reference
* iref is a voltage over a kit rsil copied by a CCCS, 100 uA at tt
* the voltage follows T^0.4, less slope than PTAT, so the tails keep their headroom at ss_hot
vdd vdd 0 {vdd}
bref ref 0 v = 0.1*pwr((temper+273.15)/300.15, 0.4)
vrefsense ref refr 0
xrref refr 0 0 rsil w=2u l=285.7u
fref vdd iref vrefsense 1
