* fustap interface between the loss-of-signal logic (dvdd) and the amplifier and detector (vdd)
.subckt los_interface pd_on squelch_on lvl1 lvl2 lvl3 pd pdb sq sqb lv1 lv2 lv3 cmp cmp_d vdd dvdd vss

* each up shifter is a cross-coupled pair on vdd pulled down by the input and its inverse, so it draws
* no static current with dvdd 0.24 V above or below vdd. An inverter on vdd driven straight from a dvdd
* 0.24 V lower leaks 50 nA at ff_cold and 15 nA at ss_hot, 150 to 350 times its leakage at its own rail.

* power-down, both phases
* input inverter drives one pulldown gate, so minimum, pmos twice for balanced edges
xmpd_i pd_onb pd_on vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpd_ip pd_onb pd_on dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
* at mid-rail a pulldown carries 3.9 times a pull-up's current with 1.08 V of gate drive against 1.32 V
* at ss 0 C, the least of the corners
xmpd_n1 pd_x pd_on vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd_n2 pd_xb pd_onb vss vss sg13_lv_nmos w=0.6u l=0.13u
* cross-coupled pull-ups, minimum width, slightly long to keep that ratio without wider pulldowns
xmpd_p1 pd_x pd_xb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xmpd_p2 pd_xb pd_x vdd vdd sg13_lv_pmos w=0.15u l=0.18u
* outputs buffered on vdd for 10 fF of switch gates, so the latch nodes see one small gate each
xmpd_on pd pd_x vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpd_op pd pd_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpd_onb pdb pd_xb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpd_opb pdb pd_xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* squelch, both phases, sized as power-down
xmsq_i sq_onb squelch_on vss vss sg13_lv_nmos w=0.15u l=0.13u
xmsq_ip sq_onb squelch_on dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xmsq_n1 sq_x squelch_on vss vss sg13_lv_nmos w=0.6u l=0.13u
xmsq_n2 sq_xb sq_onb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmsq_p1 sq_x sq_xb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xmsq_p2 sq_xb sq_x vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xmsq_on sq sq_x vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsq_op sq sq_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsq_onb sqb sq_xb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsq_opb sqb sq_xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* threshold level, one phase each, the other side of each pair unloaded
xml1_i l1_b lvl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xml1_ip l1_b lvl1 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xml1_n1 l1_x lvl1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xml1_n2 l1_xb l1_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xml1_p1 l1_x l1_xb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xml1_p2 l1_xb l1_x vdd vdd sg13_lv_pmos w=0.15u l=0.18u
* static selects in the detector, so minimum
xml1_on lv1 l1_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xml1_op lv1 l1_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u

xml2_i l2_b lvl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xml2_ip l2_b lvl2 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xml2_n1 l2_x lvl2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xml2_n2 l2_xb l2_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xml2_p1 l2_x l2_xb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xml2_p2 l2_xb l2_x vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xml2_on lv2 l2_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xml2_op lv2 l2_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u

xml3_i l3_b lvl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xml3_ip l3_b lvl3 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xml3_n1 l3_x lvl3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xml3_n2 l3_xb l3_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xml3_p1 l3_x l3_xb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xml3_p2 l3_xb l3_x vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xml3_on lv3 l3_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xml3_op lv3 l3_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* comparator back to the logic: the same pair mirrored, input phases on vdd and pull-ups on dvdd,
* so neither split leaves a gate short of its rail
xmcm_i cm_b cmp vss vss sg13_lv_nmos w=0.15u l=0.13u
xmcm_ip cm_b cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmcm_n1 cm_x cmp vss vss sg13_lv_nmos w=0.6u l=0.13u
xmcm_n2 cm_xb cm_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmcm_p1 cm_x cm_xb dvdd dvdd sg13_lv_pmos w=0.15u l=0.18u
xmcm_p2 cm_xb cm_x dvdd dvdd sg13_lv_pmos w=0.15u l=0.18u
* one synchroniser flop input
xmcm_on cmp_d cm_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmcm_op cmp_d cm_x dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u

.ends los_interface
