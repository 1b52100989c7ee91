* fustap bias tree
.subckt bias_tree iref vbn vbf vdd vss vg vgref vgf vgfref pd pdb

* the replica pair devices' gate, 0.787 of vdd (a stage's output common mode at 1.2 V)
* the divider moves 0.21 mV per mV of vdd less than the stage outputs do, so the tails run
* 2 to 3 % under their ratio at 1.08 V, where headroom is short, and as much over at 1.32 V;
* 0.787 rather than 0.79 keeps stage 1's tail at 0.90 of its ratio at 1.08 V, 0 C, rppd low, input 50 mV low
* a pmos switch opens it in power-down; its 0.2 kOhm comes off the top resistor's length
* (a switch at the bottom left mismatch samples at the cold corners without an operating point)
xsga ga pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrga ga g vss rhigh w=0.5u l=15.2u
xrgb g vss vss rhigh w=0.5u l=56.7u

* main reference, eight tail units, so their mismatch, common to every tail, stays near 1 %
* seven sit under a replica pair device at the stages' current density (10 uA/um), whose source
* then sits where a tail's drain does, so they run at a tail's VDS
* the gates of both references are ports, joined to their drivers one level up so a bench can open the loops
xmk iref g dref vss sg13_lv_nmos w=20u l=0.13u ng=10
xmref dref vgref vss vss sg13_lv_nmos w=112u l=0.5u ng=7

* the eighth unit's 24 to 29 uA across rppd sets the gates 0.36 to 0.53 V under the pin, so the
* replica keeps its drain above its source at ff, 100 C and 1.32 V and the pin stays under 0.89 V
* at 1.08 V; the 40 x 40 um cap_cmim on the pin keeps this loop stable (the bias_loop bench)
xrls iref vg vss rppd w=0.5u l=34.6u
xmls vg vg vss vss sg13_lv_nmos w=16u l=0.5u ng=1
xcpin iref vss cap_cmim w=40u l=40u

* 3 kOhm into about 15 pF of tail gates, which settles within 100 ns at power-up
xrfilt vg vbn vss rppd w=0.5u l=6u
xcfilt vbn vss cap_cmim w=20u l=20u

* replica tail node for the feedback reference, one tail unit under a replica pair device
xmrp vdd g rr vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmrs rr vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1

* feedback current: iref times the square of rsil over rppd, 0.38 of iref at tt
* per finger against the main tails it is 49 % higher at ss_hot than at ff_cold (0.88 against 0.59),
* so the feedback pairs carry the bandwidth where the loads are slow and leave the gain where they are fast
* a four-finger copy of the reference at a tail's VDS drops 0.2 V across rsil, and a matched
* pmos pair in weak inversion puts the same drop across rppd
xmc xc vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=4
xmkc w g xc vss sg13_lv_nmos w=10u l=0.13u ng=4
xrs vdd x vss rsil w=0.5u l=142u
xmpd w w x vdd sg13_lv_pmos w=80u l=0.5u ng=16
xmp a2 w y vdd sg13_lv_pmos w=80u l=0.5u ng=16
xrp vdd y vss rppd w=2u l=23.1u

* the same ratio again, on an nmos pair in weak inversion at 0.15 V; rppd's 18.03 um sets the level,
* gain at ff_cold against bandwidth at ss_cold, each with iref 5 % low and the input 50 mV low
xmnd a2 a2 sn vss sg13_lv_nmos w=40u l=1u ng=8
xrs2 sn vss vss rsil w=0.5u l=158u
xmno b2 a2 sp vss sg13_lv_nmos w=40u l=1u ng=8
xrp2 sp vss vss rppd w=2u l=18.03u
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
xrpb pb pbr vss rhigh w=0.5u l=44u
xspb pbr pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vbf filter, as on vbn
xrff vgf vbf vss rppd w=0.5u l=6u
xcff vbf vss cap_cmim w=20u l=20u

* power-down, the host gates iref with pd and the pin is pulled to vss through rppd
xpdg vg pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdn vbn pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdgf vgf pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdf vbf pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdb pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends bias_tree
