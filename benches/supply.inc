* supply and the bench reference
* iref is a PTAT voltage over a kit rsil copied by a CCCS, 100 uA at tt
vdd vdd 0 {vdd}
bref ref 0 v = 0.1*(temper+273.15)/300.15
vrefsense ref refr 0
xrref refr 0 0 rsil w=2u l=285.7u
fref vdd iref vrefsense 1
