Fustap loss-of-signal interface: level shifters between dvdd and vdd
.include circuits/los_interface.sp

* three supply cases of 20 ns each: the corner's own, vdd 0.24 V above dvdd, dvdd 0.24 V above vdd
vvdd vdd 0 pwl(0 {vdd} 19n {vdd} 20n 1.32 39n 1.32 40n 1.08)
vdvdd dvdd 0 pwl(0 {dvdd} 19n {dvdd} 20n 1.08 39n 1.08 40n 1.32)

* every input steps up at 4 ns and down at 12 ns into each case, 50 ps edges, at its own supply
vstep step 0 pwl(0 0 4n 0 4.05n 1 12n 1 12.05n 0 24n 0 24.05n 1 32n 1 32.05n 0 44n 0 44.05n 1 52n 1 52.05n 0)
bup up 0 v = v(step)*v(dvdd)
bcmp cmp 0 v = v(step)*v(vdd)

xdut up up up up up pd pdb sq sqb lv1 lv2 lv3 cmp cmp_d vdd dvdd 0 los_interface

* switch gates in the amplifier and detector, one flop input in the logic
cpd pd 0 10f
cpdb pdb 0 10f
csq sq 0 10f
csqb sqb 0 10f
clv1 lv1 0 2f
clv2 lv2 0 2f
clv3 lv3 0 2f
ccmp_d cmp_d 0 3f

.control
set num_threads=1
save v(step) v(vdd) v(dvdd) v(pd) v(pdb) v(sq) v(sqb) v(lv1) v(lv2) v(lv3) v(cmp_d) i(vvdd) i(vdvdd)
tran 10p 60n

* outputs as a share of their own supply
let in = v(step)
let pd = v(pd)/v(vdd)
let pdb = v(pdb)/v(vdd)
let sq = v(sq)/v(vdd)
let sqb = v(sqb)/v(vdd)
let lv1 = v(lv1)/v(vdd)
let lv2 = v(lv2)/v(vdd)
let lv3 = v(lv3)/v(vdd)
let cmp_d = v(cmp_d)/v(dvdd)

* delay to each output edge, the worst of the three cases
* a failed meas keeps its last value, so each starts from 1 s and a miss reads as 1e9 ns
let pair = vector(2)
let pair[0] = 0
foreach out pd sq lv1 lv2 lv3 cmp_d pdb sqb
  let lead = vector(3)
  let trail = vector(3)
  let case = 0
  foreach start 0 20n 40n
    let up = 1
    let down = 1
    meas tran up trig in val=0.5 rise=1 td=$start targ $out val=0.5 cross=1 td=$start
    meas tran down trig in val=0.5 fall=1 td=$start targ $out val=0.5 cross=2 td=$start
    let lead[case] = up*1e9
    let trail[case] = down*1e9
    let case = case + 1
  end
  let lead_ns = vecmax(lead)
  let trail_ns = vecmax(trail)
  if $out eq pdb or $out eq sqb
    echo {$out}_fall_ns = $&lead_ns
    echo {$out}_rise_ns = $&trail_ns
  else
    echo {$out}_rise_ns = $&lead_ns
    echo {$out}_fall_ns = $&trail_ns
  end
  let pair[1] = vecmax(lead)
  let pair[0] = vecmax(pair)
  let pair[1] = vecmax(trail)
  let pair[0] = vecmax(pair)
end
let delay_max_ns = pair[0]
print delay_max_ns

* static current from each supply, the largest of both input states in the three cases
let ivdd = vector(6)
let idvdd = vector(6)
let state = 0
foreach start 9n 16n 29n 36n 49n 56n
  meas tran vdd_avg avg i(vvdd) from=$start to=$start+2.5n
  meas tran dvdd_avg avg i(vdvdd) from=$start to=$start+2.5n
  let ivdd[state] = -vdd_avg*1e6
  let idvdd[state] = -dvdd_avg*1e6
  let state = state + 1
end
let ivdd_ua = vecmax(ivdd)
let idvdd_ua = vecmax(idvdd)
print ivdd_ua idvdd_ua
rusage time
.endc
.end
