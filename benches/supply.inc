* supply and the bench reference
* iref is a PTAT voltage over a kit rsil, copied by a CCCS, 206 uA at tt
* iref_scale moves it off its law for the reference tolerance rows
.param iref_scale=1
vdd vdd 0 {vdd}
bref ref 0 v = {0.103*iref_scale}*(temper+273.15)/300.15
vrefsense ref refr 0
xrref refr 0 0 rsil w=4u l=285.7u
fref vdd iref vrefsense 1
