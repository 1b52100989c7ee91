Fustap loss-of-signal levels: assert and deassert of a DC-equivalent input at every level select
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.param vcm_offset=0 points=40 back=10 fraction_step=0.075

* both loops follow their outputs until hold is set, then keep the voltages left in hsp to hdn
vhold hold 0 0
vhsp hsp 0 0
vhsn hsn 0 0
vhdp hdp 0 0
vhdn hdn 0 0
bsenp senp 0 v = v(hold) > 0.5 ? v(hsp) : v(o7p)
bsenn senn 0 v = v(hold) > 0.5 ? v(hsn) : v(o7n)
bdsenp dsenp 0 v = v(hold) > 0.5 ? v(hdp) : v(dprep)
bdsenn dsenn 0 v = v(hold) > 0.5 ? v(hdn) : v(dpren)

* one sweep of an index through the four settings, each with the hysteresis held on (the loss state,
* whose trip is the deassert level) and then off (the assert level); in each part the DC input runs
* from zero to 3 times half the setting in small steps, back in steps four times as large, to the same
* negative and back, so the setting and the hysteresis change at zero input. The comparator, open with its hysteresis
* held, crosses on each side without the jump that a closed hysteresis loop makes in a DC sweep.
vindex index 0 0
bpart part 0 v = floor((v(index) + 0.5)/(2*{points}+2*{back}+1))
bsetting setting 0 v = floor((v(part) + 0.5)/2)
bhys hys_on 0 v = v(part) - 2*v(setting) < 0.5 ? 1 : 0
bstep local 0 v = v(index) - v(part)*(2*{points}+2*{back}+1)
bhalf half 0 v = 1e-3*(v(setting) < 0.5 ? 1.5 : v(setting) < 1.5 ? 2.5 : v(setting) < 2.5 ? 3.5 : 5)
bshape shape 0 v = v(local) < {points}+0.5 ? v(local) : v(local) < {points}+{back}+0.5 ? {points} - (v(local) - {points})*{points}/{back}
+ : v(local) < 2*{points}+{back}+0.5 ? {points}+{back} - v(local) : (v(local) - 2*{points} - 2*{back})*{points}/{back}
bin dp 0 v = {fraction_step}*v(half)*v(shape)
bdhys dhys 0 v = v(hys_on)*v(vdd)

vdvdd dvdd 0 {dvdd}
vpd pd_on 0 0
vsquelch squelch_on 0 0
blvl1 lvl1 0 v = v(setting) > 0.5 ? v(dvdd) : 0
blvl2 lvl2 0 v = v(setting) > 1.5 ? v(dvdd) : 0
blvl3 lvl3 0 v = v(setting) > 2.5 ? v(dvdd) : 0
xdut inp inn outp outn o3p o3n o3p o3n o5p o5n o5p o5n o7p o7n o7p o7n senp senn dprep dpren dsenp dsenn
+ dloss dhys iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap_core

.control
set num_threads=1

* both loops closed, no input, lowest setting with the hysteresis on; then held there for the sweep
op
alter vhsp dc = v(o7p)
alter vhsn dc = v(o7n)
alter vhdp dc = v(dprep)
alter vhdn dc = v(dpren)
alter vhold dc = 1
destroy all
dc vindex 0 807 1

* the crossing of half vdd going out from zero on each side, interpolated, and the mean of the two
* magnitudes, because data meets an offset left at the rectifier with both signs; the zero-input
* point of every part must read low
let c = v(xdut.cmp)/v(vdd)
let x = v(dp)
let segment = 101
let levels = vector(4)
let levels[0] = 3
let levels[1] = 5
let levels[2] = 7
let levels[3] = 10
let trips = vector(8)*0
let idle_low = 1
let part = 0
while part lt 8
  let first = part*segment
  if c[first] gt 0.5
    let idle_low = 0
  end
  let side = 0
  while side lt 2
    let index = first + 1 + side*50
    let found = 0
    while index le first + 40 + side*50
      if found = 0
        if c[index] gt 0.5 and c[index-1] le 0.5
          let fraction = (0.5 - c[index-1])/(c[index] - c[index-1])
          let trips[part] = trips[part] + 1e3*abs(x[index-1] + fraction*(x[index] - x[index-1]))
          let found = found + 1
        end
      end
      let index = index + 1
    end
    if found = 0
      let trips[part] = -1e6
    end
    let side = side + 1
  end
  let part = part + 1
end
let deassert_mvpp = vector(4)
let assert_mvpp = vector(4)
let setting = 0
while setting lt 4
  let deassert_mvpp[setting] = trips[2*setting]
  let assert_mvpp[setting] = trips[2*setting + 1]
  let setting = setting + 1
end

* a trip not found, or one where the zero-input point already reads high, is left at or below zero
* and reads about 100 dB low, which fails every row
let trips = trips*(trips gt 0)
let floor_mvpp = 1e-5
let assert_db = 20*log10((assert_mvpp + floor_mvpp)/levels)
let hysteresis_db = 20*log10((deassert_mvpp + floor_mvpp)/(assert_mvpp + floor_mvpp))
let assert_error_db = vecmax(mag(assert_db))
let hysteresis_min_db = vecmin(hysteresis_db)
let hysteresis_max_db = vecmax(hysteresis_db)
let assert_3 = assert_mvpp[0]
let assert_5 = assert_mvpp[1]
let assert_7 = assert_mvpp[2]
let assert_10 = assert_mvpp[3]
let deassert_3 = deassert_mvpp[0]
let deassert_5 = deassert_mvpp[1]
let deassert_7 = deassert_mvpp[2]
let deassert_10 = deassert_mvpp[3]
print assert_3 assert_5 assert_7 assert_10
print deassert_3 deassert_5 deassert_7 deassert_10
print assert_error_db hysteresis_min_db hysteresis_max_db idle_low
rusage time
.endc
.end
