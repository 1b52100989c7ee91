Fustap tails: headroom of every tail, VDS - VDSAT at the operating point
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0
xdut inp inn outp outn iref vdd 0 fustap

.control
set num_threads=1
* instance names, so this bench runs on the schematic only
op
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
* stage 1 tail current over its finger ratio to the reference device (44 to 4)
let stage1_ratio = @n.xdut.xcore.xcascade.xt1.nsg13_lv_nmos[ids]/(11*@n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[ids])
let least_mv = stage1_mv
foreach tail stage2_mv stage3_mv stage4_mv stage5_mv stage6_mv stage7_mv feedback2_mv feedback4_mv feedback6_mv cml_mv offset_gm_mv
  if $tail < least_mv
    let least_mv = $tail
  end
end
print stage1_mv stage2_mv stage3_mv stage4_mv stage5_mv stage6_mv stage7_mv feedback2_mv feedback4_mv feedback6_mv cml_mv offset_gm_mv least_mv stage1_ratio
.endc
.end
