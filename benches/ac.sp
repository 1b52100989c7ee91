Fustap ac: gain, bandwidth, lower cutoff and peaking
.include circuits/fustap.sp
.include benches/supply.inc
.include benches/source.inc
.param vcm_offset=0
vin dp 0 dc 0 ac 1
xdut inp inn outp outn iref vdd 0 fustap

.control
set num_threads=1
op

* tail headroom, VDS - VDSAT in mV
let t1 = (@n.xdut.xcore.xcascade.xt1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt1.nsg13_lv_nmos[vdss])*1e3
let t2 = (@n.xdut.xcore.xcascade.xt2.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt2.nsg13_lv_nmos[vdss])*1e3
let t3 = (@n.xdut.xcore.xcascade.xt3.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt3.nsg13_lv_nmos[vdss])*1e3
let t4 = (@n.xdut.xcore.xcascade.xt4.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt4.nsg13_lv_nmos[vdss])*1e3
let t5 = (@n.xdut.xcore.xcascade.xt5.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt5.nsg13_lv_nmos[vdss])*1e3
let t6 = (@n.xdut.xcore.xcascade.xt6.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt6.nsg13_lv_nmos[vdss])*1e3
let t7 = (@n.xdut.xcore.xcascade.xt7.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xt7.nsg13_lv_nmos[vdss])*1e3
let tf2 = (@n.xdut.xcore.xcascade.xtf2.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xtf2.nsg13_lv_nmos[vdss])*1e3
let tf4 = (@n.xdut.xcore.xcascade.xtf4.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xtf4.nsg13_lv_nmos[vdss])*1e3
let tf6 = (@n.xdut.xcore.xcascade.xtf6.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcascade.xtf6.nsg13_lv_nmos[vdss])*1e3
let tcml = (@n.xdut.xcore.xcml.xt.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcml.xt.nsg13_lv_nmos[vdss])*1e3
let tgm = (@n.xdut.xcore.xoffset.xt1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xoffset.xt1.nsg13_lv_nmos[vdss])*1e3
echo "tail_margin_mv stage1 $&t1 stage2 $&t2 stage3 $&t3 stage4 $&t4 stage5 $&t5 stage6 $&t6 stage7 $&t7"
echo "tail_margin_mv feedback2 $&tf2 feedback4 $&tf4 feedback6 $&tf6 cml $&tcml offset_gm $&tgm"

ac dec 40 100 20e9
let g = db(v(outp)-v(outn))
meas ac gain_db find g at=100e6
let g3 = gain_db - 3
meas ac fhi when g=g3 fall=last
meas ac flo when g=g3 rise=1
meas ac gmax max g
let bandwidth_ghz = fhi/1e9
let lower_cutoff_mhz = flo/1e6
let peaking_db = gmax - gain_db
print bandwidth_ghz lower_cutoff_mhz peaking_db
.endc
.end
