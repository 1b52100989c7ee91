Fustap lane: amplifier, loss-of-signal detector and logic on two bursts of PRBS7
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.include benches/prbs7_lane.inc
.param vcm_offset=0

* bursts of 20 mVpp PRBS7 on bit boundaries (1 ns + k x 400 ps): the first starts inside the reset
* hold and lasts 180 ns, so that bits are checked after los falls; the 204 ns gap holds the detector's
* fall (about 40 ns at tt), the synchroniser and eight low samples with margin, and the second starts
* once los is back high and lasts to the end, 170 ns, for the detector, the filter and the bits after it
.param t_on1=46.2n t_off1=226.2n t_on2=430.2n
vgate gate 0 pwl(0 0 {t_on1} 0 {t_on1+25p} 1 {t_off1} 1 {t_off1+25p} 0 {t_on2} 0 {t_on2+25p} 1)
bburst dp 0 v = v(prbs)*v(gate)

xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

* logic supply and inputs: refclk at 100 MHz with 50 ps edges, rst_n released on a falling
* edge of refclk, squelch high throughout, power-down low, threshold level 1
vdvdd dvdd 0 {dvdd}
vrefclk refclk 0 pulse(0 {dvdd} 5n 50p 50p 4.95n 10n)
vrst_n rst_n 0 pwl(0 0 10n 0 10.05n {dvdd})
vpd pd 0 0
vsquelch squelch 0 {dvdd}
vlevel1 los_level1 0 0
vlevel0 los_level0 0 {dvdd}

* logic through d_cosim; a vector is listed from its most significant bit
aclip [refclk rst_n pd squelch los_level1 los_level0 cmp_d] [drefclk drst_n dpd dsquelch dlevel1 dlevel0 dcmp] logic_in
alogic [drefclk drst_n dpd dsquelch dlevel1 dlevel0 dcmp] [dlos dsquelch_on dpd_on dlvl3 dlvl2 dlvl1] los_logic
adrive [dlos dsquelch_on dpd_on dlvl3 dlvl2 dlvl1] [los squelch_on pd_on lvl3 lvl2 lvl1] logic_out

* bridges and d_cosim default to 1 ns edges and delays, so every one is given; the logic's
* outputs follow refclk by 100 ps, about a flop's clock-to-output
* an unknown output reads 0, so the operating point has the lane powered and its filters charged
* as in operation, before reset gives every output its value
.model logic_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p
.model los_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/los_logic.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=50p t_fall=50p

.control
set num_threads=1
save v(outp) v(outn) v(los) v(squelch_on) v(gate) v(dvdd) v(lvl1) v(lvl2) v(lvl3)
* up to 40 ps between points: against 20 ps at tt the events move by 0.02 ns, the squelched
* swing by 0.07 mV and the latency by 2 ps, in 0.65 of the time
tran 20p 600n 0 40p

* threshold level back from the logic, 1 for level 1 (thermometer 001, lvl1 the least significant)
meas tran lvl1_end find v(lvl1) at=590n
meas tran lvl2_end find v(lvl2) at=590n
meas tran lvl3_end find v(lvl3) at=590n
let level_code = (lvl1_end+2*lvl2_end+4*lvl3_end)/v(dvdd)[0]
print level_code

set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(outp)-v(outn)
let los = v(los)/v(dvdd)
let squelch_on = v(squelch_on)/v(dvdd)
let gate = v(gate)
wrdata lane.txt vout los squelch_on gate
rusage time
.endc
.end
