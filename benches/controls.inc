* logic supply and the loss-of-signal controls as the logic leaves them in operation:
* powered, not squelched, 3 mVpp level
vdvdd dvdd 0 {dvdd}
vpd pd_on 0 0
vsquelch squelch_on 0 0
vlvl1 lvl1 0 0
vlvl2 lvl2 0 0
vlvl3 lvl3 0 0
