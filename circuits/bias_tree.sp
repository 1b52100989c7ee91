* fustap bias tree
.subckt bias_tree iref vbn vbf vdd vss vg vgref vgf vgfref

* stage input common mode, 0.79 of vdd (vdd less the stage drop at 1.2 V)
* the divider moves 0.21 mV per mV of vdd less than the stage outputs do, so the tails run
* 2 to 3 % under their ratio at 1.08 V, where headroom is short, and as much over at 1.32 V
xrga vdd g vss rhigh w=0.5u l=15u
xrgb g vss vss rhigh w=0.5u l=57u

* main reference
* iref flows through a replica pair device at the stages' current density (10 uA/um), whose
* source then sits where a tail's drain does, so the reference device runs at a tail's VDS
* eight tail units, so their mismatch, common to every tail, stays near 1 %
xmk iref g dref vss sg13_lv_nmos w=20u l=0.13u ng=10
xmref dref vgref vss vss sg13_lv_nmos w=128u l=0.5u ng=8

* follower from the iref pin to the reference gate, about 10 uA in one narrow finger
* its VGS holds the pin high enough for the replica device to stay saturated at ff, 100 C and 1.32 V,
* so the pin reaches 0.96 V at 1.08 V and the host's source needs 0.12 V of compliance there
* the gates of both references are ports, joined to their drivers one level up so a bench can open the loops
* the 2.4 pF on the pin is the loop's dominant pole, and the host's wiring on the pin only adds margin
xmf vdd iref vg vss sg13_lv_nmos w=2u l=0.13u ng=1
xrfb vg vss vss rhigh w=0.5u l=12u
xcpin iref vss cap_cmim w=40u l=40u

* 3 kOhm into about 15 pF of tail gates, which settles within 100 ns at power-up
xrfilt vg vbn vss rppd w=0.5u l=6u
xcfilt vbn vss cap_cmim w=20u l=20u

* replica tail node for the feedback reference, one tail unit under a replica pair device
xmrp vdd g rr vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmrs rr vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1

* feedback current: iref times the square of rsil over rppd, 0.35 of iref at tt
* against the main tails it is 47 % higher at ss_hot than at ff_cold, so the feedback pairs
* carry the bandwidth where the loads are slow and leave the gain where they are fast
* a four-finger copy of the reference at a tail's VDS drops 0.19 V across rsil, and a matched
* pmos pair in weak inversion puts the same drop across rppd
xmc xc vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=4
xmkc w g xc vss sg13_lv_nmos w=10u l=0.13u ng=4
xrs vdd x vss rsil w=0.5u l=142u
xmpd w w x vdd sg13_lv_pmos w=80u l=0.5u ng=16
xmp a2 w y vdd sg13_lv_pmos w=80u l=0.5u ng=16
xrp vdd y vss rppd w=2u l=23.1u

* the same ratio again, on an nmos pair in weak inversion at 0.15 V
xmnd a2 a2 sn vss sg13_lv_nmos w=40u l=1u ng=8
xrs2 sn vss vss rsil w=0.5u l=158u
xmno b2 a2 sp vss sg13_lv_nmos w=40u l=1u ng=8
xrp2 sp vss vss rppd w=2u l=18.98u
xmq1 b2 b2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmq2 d2 b2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* feedback reference, four tail units, its drain held at the replica tail node by an amplifier
xmrf d2 vgfref vss vss sg13_lv_nmos w=64u l=0.5u ng=4

* pmos-input amplifier, its inputs sit at tail VDS (0.15 to 0.5 V)
* the 1.35 pF on its output is the dominant pole
xma1 oa d2 t vdd sg13_lv_pmos w=4u l=0.5u ng=2
xma2 vgf rr t vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmn1 oa oa vss vss sg13_lv_nmos w=2u l=1u ng=1
xmn2 vgf oa vss vss sg13_lv_nmos w=2u l=1u ng=1
xmat t pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xcc vgf vss cap_cmim w=30u l=30u

* amplifier bias from a resistor, so it starts with the supply whatever the references do
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrpb pb vss vss rhigh w=0.5u l=44u

* vbf filter, as on vbn
xrff vgf vbf vss rppd w=0.5u l=6u
xcff vbf vss cap_cmim w=20u l=20u

.ends bias_tree
