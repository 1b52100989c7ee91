Fustap tails: headroom and finger ratio of every tail at the operating point
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/controls.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0
xdut inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd 0 fustap

* a starting guess for the reference loop; without it the operating point fails at ff, 0 C
* and 1.32 V with the input common mode high, and ngspice's fallback transient stalls
.nodeset v(xdut.xcore.vbn)=0.3

.control
set num_threads=1
* instance names, so this bench runs on the schematic only
op

* VDS - VDSAT of every tail and of both reference devices
let stage1_mv = (@n.xdut.xcore.xcascade.xt1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt1.nsg13_lv_nmos[vdss])*1e3
let stage2_mv = (@n.xdut.xcore.xcascade.xt2.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt2.nsg13_lv_nmos[vdss])*1e3
let stage3_mv = (@n.xdut.xcore.xcascade.xt3.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt3.nsg13_lv_nmos[vdss])*1e3
let stage4_mv = (@n.xdut.xcore.xcascade.xt4.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt4.nsg13_lv_nmos[vdss])*1e3
let stage5_mv = (@n.xdut.xcore.xcascade.xt5.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt5.nsg13_lv_nmos[vdss])*1e3
let stage6_mv = (@n.xdut.xcore.xcascade.xt6.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt6.nsg13_lv_nmos[vdss])*1e3
let stage7_mv = (@n.xdut.xcore.xcascade.xt7.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt7.nsg13_lv_nmos[vdss])*1e3
let feedback2_mv = (@n.xdut.xcore.xcascade.xtf2.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xtf2.nsg13_lv_nmos[vdss])*1e3
let feedback4_mv = (@n.xdut.xcore.xcascade.xtf4.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xtf4.nsg13_lv_nmos[vdss])*1e3
let feedback6_mv = (@n.xdut.xcore.xcascade.xtf6.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xtf6.nsg13_lv_nmos[vdss])*1e3
let cml_mv = (@n.xdut.xcore.xcml.xt.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcml.xt.nsg13_lv_nmos[vdss])*1e3
let offset_gm_mv = (@n.xdut.xcore.xoffset.xt1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xoffset.xt1.nsg13_lv_nmos[vdss])*1e3
let reference_mv = (@n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[vds]-@n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[vdss])*1e3
let feedback_reference_mv = (@n.xdut.xcore.xbias.xmrf.nsg13_lv_nmos[vds]-@n.xdut.xcore.xbias.xmrf.nsg13_lv_nmos[vdss])*1e3

* each tail's current over its finger share of its reference's (16 um units; the offset loop's 12 um fingers count 3/4)
let unit = @n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[ids]/7
let unit_feedback = @n.xdut.xcore.xbias.xmrf.nsg13_lv_nmos[ids]/4
let stage1_ratio = @n.xdut.xcore.xcascade.xt1.nsg13_lv_nmos[ids]/(48*unit)
let stage2_ratio = @n.xdut.xcore.xcascade.xt2.nsg13_lv_nmos[ids]/(43*unit)
let stage3_ratio = @n.xdut.xcore.xcascade.xt3.nsg13_lv_nmos[ids]/(35*unit)
let stage4_ratio = @n.xdut.xcore.xcascade.xt4.nsg13_lv_nmos[ids]/(30*unit)
let stage5_ratio = @n.xdut.xcore.xcascade.xt5.nsg13_lv_nmos[ids]/(25*unit)
let stage6_ratio = @n.xdut.xcore.xcascade.xt6.nsg13_lv_nmos[ids]/(21*unit)
let stage7_ratio = @n.xdut.xcore.xcascade.xt7.nsg13_lv_nmos[ids]/(24*unit)
let feedback2_ratio = @n.xdut.xcore.xcascade.xtf2.nsg13_lv_nmos[ids]/(9*unit_feedback)
let feedback4_ratio = @n.xdut.xcore.xcascade.xtf4.nsg13_lv_nmos[ids]/(7*unit_feedback)
let feedback6_ratio = @n.xdut.xcore.xcascade.xtf6.nsg13_lv_nmos[ids]/(4*unit_feedback)
let cml_ratio = @n.xdut.xcore.xcml.xt.nsg13_lv_nmos[ids]/(25*unit)
let offset_gm_ratio = @n.xdut.xcore.xoffset.xt1.nsg13_lv_nmos[ids]/(3*unit)

let least_mv = reference_mv
foreach tail stage1_mv stage2_mv stage3_mv stage4_mv stage5_mv stage6_mv stage7_mv feedback2_mv feedback4_mv feedback6_mv cml_mv offset_gm_mv feedback_reference_mv
  if $tail < least_mv
    let least_mv = $tail
  end
end
let ratio_min = stage1_ratio
let ratio_max = stage1_ratio
foreach tail stage1_ratio stage2_ratio stage3_ratio stage4_ratio stage5_ratio stage6_ratio stage7_ratio feedback2_ratio feedback4_ratio feedback6_ratio cml_ratio offset_gm_ratio
  if $tail < ratio_min
    let ratio_min = $tail
  end
  if $tail > ratio_max
    let ratio_max = $tail
  end
end
print stage1_mv stage2_mv stage3_mv stage4_mv stage5_mv stage6_mv stage7_mv feedback2_mv feedback4_mv feedback6_mv cml_mv offset_gm_mv reference_mv feedback_reference_mv least_mv

* the iref pin's voltage and the unit currents, for the datasheet
let pin_v = v(iref)
let unit_ua = unit*1e6
let unit_feedback_ua = unit_feedback*1e6
print pin_v unit_ua unit_feedback_ua
print stage1_ratio stage2_ratio stage3_ratio stage4_ratio stage5_ratio stage6_ratio stage7_ratio feedback2_ratio feedback4_ratio feedback6_ratio cml_ratio offset_gm_ratio ratio_min ratio_max
.endc
.end
