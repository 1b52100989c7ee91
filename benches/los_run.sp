Fustap detector run: the comparator through 72 identical digits of a 20 mVpp PRBS7
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.include benches/prbs7_run.inc
.param vcm_offset=0 level=0

* level select 0 to 3 (3, 5, 7 and 10 mVpp); the run starts at 44.6 ns and the window at 40 ns
vdvdd dvdd 0 {dvdd}
vpd pd_on 0 0
vsquelch squelch_on 0 0
vlvl1 lvl1 0 {level > 0.5 ? dvdd : 0}
vlvl2 lvl2 0 {level > 1.5 ? dvdd : 0}
vlvl3 lvl3 0 {level > 2.5 ? dvdd : 0}
vlink prbs dp 0
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

.control
set num_threads=1
save v(xdut.xcore.cmp) v(vdd)
tran 20p 87n 0 40p
let cmp = v(xdut.xcore.cmp)/v(vdd)
meas tran rise_ns when cmp=0.5 rise=1
* through the run and 14 ns after it
meas tran cmp_least min cmp from=40n to=87n
let run_cmp_least = cmp_least
let deassert_ns = rise_ns*1e9 - 1
print run_cmp_least deassert_ns
rusage time
.endc
.end
