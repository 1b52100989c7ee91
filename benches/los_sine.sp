Fustap detector against a stepped 100 MHz sine: assert and deassert levels of a sine at the lowest-but-one setting
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.param vcm_offset=0

* 5 mVpp setting; the sine's peak-to-peak amplitude steps by 1 dB every 40 ns from 3 mVpp to 15 mVpp and back
vdvdd dvdd 0 {dvdd}
vpd pd_on 0 0
vsquelch squelch_on 0 0
vlvl1 lvl1 0 {dvdd}
vlvl2 lvl2 0 0
vlvl3 lvl3 0 0
venv envelope 0 pwl(0 0.003 3.99e-08 0.003 4e-08 0.0033661 7.99e-08 0.0033661 8e-08 0.0037768 1.199e-07 0.0037768 1.2e-07 0.0042376 1.599e-07 0.0042376 1.6e-07 0.0047547 1.999e-07 0.0047547 2e-07 0.0053348 2.399e-07 0.0053348 2.4e-07 0.0059858 2.799e-07 0.0059858 2.8e-07 0.0067162 3.199e-07 0.0067162 3.2e-07 0.0075357 3.599e-07 0.0075357 3.6e-07 0.0084551 3.999e-07 0.0084551 4e-07 0.0094868 4.399e-07 0.0094868 4.4e-07 0.010644 4.799e-07 0.010644 4.8e-07 0.011943 5.199e-07 0.011943 5.2e-07 0.013401 5.599e-07 0.013401 5.6e-07 0.015036 5.999e-07 0.015036 6e-07 0.015036 6.399e-07 0.015036 6.4e-07 0.013401 6.799e-07 0.013401 6.8e-07 0.011943 7.199e-07 0.011943 7.2e-07 0.010644 7.599e-07 0.010644 7.6e-07 0.0094868 7.999e-07 0.0094868 8e-07 0.0084551 8.399e-07 0.0084551 8.4e-07 0.0075357 8.799e-07 0.0075357 8.8e-07 0.0067162 9.199e-07 0.0067162 9.2e-07 0.0059858 9.599e-07 0.0059858 9.6e-07 0.0053348 9.999e-07 0.0053348 1e-06 0.0047547 1.04e-06 0.0047547 1.04e-06 0.0042376 1.08e-06 0.0042376 1.08e-06 0.0037768 1.12e-06 0.0037768 1.12e-06 0.0033661 1.16e-06 0.0033661 1.16e-06 0.003 1.2e-06 0.003)
bsine dp 0 v = 0.5*v(envelope)*sin(6.283185307e8*time)
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
save v(xdut.xcore.cmp) v(envelope) v(vdd)
tran 50p 1200n 0 100p
let cmp = v(xdut.xcore.cmp)/v(vdd)
meas tran up_at when cmp=0.5 rise=1
meas tran down_at when cmp=0.5 fall=last
meas tran deassert_envelope find v(envelope) at=up_at
meas tran assert_envelope find v(envelope) at=down_at
let sine_deassert_mvpp = deassert_envelope*1e3
let sine_assert_mvpp = assert_envelope*1e3
print sine_deassert_mvpp sine_assert_mvpp
rusage time
.endc
.end
