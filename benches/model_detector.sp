Fustap model: loss-of-signal detector block run, its trip at the tap for each level
.include benches/supply.inc

* the detector alone on the bias tree, its tap at stage 5's common mode from the dc block run
* and a DC difference on it; its own loop follows its amplifier until hold is set
xbias iref vbn vbf vdd 0 vg vg vgf vgf 0 vdd bias_tree
vcm tcm 0 {tap_cm}
vtap dp 0 0
etp tapp tcm dp 0 0.5
etn tapn tcm dp 0 -0.5
vhold hold 0 0
vhdp hdp 0 0
vhdn hdn 0 0
bdsenp dsenp 0 v = v(hold) > 0.5 ? v(hdp) : v(dprep)
bdsenn dsenn 0 v = v(hold) > 0.5 ? v(hdn) : v(dpren)
vselect1 select1 0 0
vselect2 select2 0 0
vselect3 select3 0 0
blv1 lv1 0 v = v(select1)*v(vdd)
blv2 lv2 0 v = v(select2)*v(vdd)
blv3 lv3 0 v = v(select3)*v(vdd)
xdet tapp tapn dprep dpren dsenp dsenn lv1 lv2 lv3 0 vdd cmp loss 0 vbn vdd 0 los_detector

.control
set num_threads=1
setplot const
let trip = 0*vector(4)
let setting = 0
let held_p = 0
let held_n = 0
let limit = 0
let fall = 0
let n = 0
let m = 0
let k = 0
let c = 0
let x = 0
let past = 0
let pass = 0
let from = 0
let by = 0
let count = 0
let stop = 0
let on1 = 0
let on2 = 0
let on3 = 0

while setting lt 4
  let on1 = setting gt 0
  let on2 = setting gt 1
  let on3 = setting gt 2
  alter vselect1 dc = on1
  alter vselect2 dc = on2
  alter vselect3 dc = on3

  * closed, no input, then held
  alter vhold dc = 0
  alter vtap dc = 0
  op
  let held_p = v(dprep)
  let held_n = v(dpren)
  let limit = v(vdd)/2
  destroy all
  alter vhdp dc = held_p
  alter vhdn dc = held_n
  alter vhold dc = 1

  * down from 80 mV in 1 mV steps, then in 20 uV steps through the step that crossed
  let pass = 0
  let fall = 0
  while pass lt 2
    if pass = 0
      let from = 0.08
      let by = -1e-3
      let count = 80
    end
    if pass = 1
      let from = fall + 1e-3
      let by = -20e-6
      let count = 100
    end
    let stop = from + count*by
    dc vtap $&from $&stop $&by
    let c = v(cmp)
    let x = v(dp)
    destroy all
    let n = length(c)
    let past = c lt limit
    let m = mean(past)*n
    let k = n - m
    let fall = 0
    if k ge 1
      if m ge 1
        let fall = (x[k-1]+x[k])/2
      end
    end
    let pass = pass + 1
  end
  let trip[setting] = fall
  let setting = setting + 1
end

let trip_3 = trip[0]
let trip_5 = trip[1]
let trip_7 = trip[2]
let trip_10 = trip[3]
print trip_3 trip_5 trip_7 trip_10
.endc
.end
