* fustap loss-of-signal detector
.subckt los_detector tapp tapn prep pren senp senn lvl1 lvl2 lvl3 pd pdb cmp loss hys vbn vdd vss

* bias hub
* one whole tail unit, because the threshold inherits its mismatch (3.9 % at this size)
xnref pr vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1
* 21 fingers of 8 um, so that a single finger is a 1.2 uA copy
xpref pr pr vdd vdd sg13_lv_pmos w=168u l=2u ng=21

* a ptat drop across rsil, copied across rppd by every gain-stage tail, sets their current to T over rppd,
* so 1/gm of the pairs follows the rppd loads and the gain is a ratio of rppd
xpconv gb pr vdd vdd sg13_lv_pmos w=84u l=2u ng=10
* same current density as the tails, so every tail's source sits at sb
xnconv gb gb sb vss sg13_lv_nmos w=4u l=1u ng=1
* 12 kOhm, 0.2 V at tt: well above the tails' mismatch, well below their headroom at 1.08 V
xrconv sb vss vss rsil w=0.5u l=890u

* the tap is stage 5's output, so a gain of 2.8 to the rectifier is enough and both stages run on low loads;
* each stage's source capacitor puts a zero near 400 MHz under its load pole, and the 2 dB of lift near
* 1 GHz that this leaves brings data to the rectifier at close to its DC-equivalent size at ff_cold too

* first stage, gain 1.2
* 6 um against 47 um of gates that stage 5 drives already
xm1a d1n tapp s1a vss sg13_lv_nmos w=6u l=0.13u ng=2
xm1b d1p tapn s1b vss sg13_lv_nmos w=6u l=0.13u ng=2
* degeneration keeps the stage linear over the offset and the highest deassert level
xrd1 s1a s1b vss rppd w=0.5u l=3u
xcs1 s1a s1b cap_cmim w=12u l=12u
* 54 uA per side at tt
xt1a s1a gb t1a vss sg13_lv_nmos w=12.8u l=1u ng=2
xt1b s1b gb t1b vss sg13_lv_nmos w=12.8u l=1u ng=2
xrt1a t1a vss vss rppd w=0.5u l=7u
xrt1b t1b vss vss rppd w=0.5u l=7u
* 3.2 kOhm, a 0.22 V drop with the injector's share
xrl1a vdd d1n vss rppd w=0.5u l=6u
xrl1b vdd d1p vss rppd w=0.5u l=6u

* second stage, gain 2.3 with the threshold taps' load
xm2a prep d1n s2a vss sg13_lv_nmos w=10u l=0.13u ng=5
xm2b pren d1p s2b vss sg13_lv_nmos w=10u l=0.13u ng=5
xrd2 s2a s2b vss rppd w=0.5u l=1.5u
xcs2 s2a s2b cap_cmim w=17u l=17u
* 136 uA per side at tt, so 20 mVpp of data, 0.39 V at the rectifier, steers 40 % of the tails
xt2a s2a gb t2a vss sg13_lv_nmos w=32u l=1u ng=4
xt2b s2b gb t2b vss sg13_lv_nmos w=32u l=1u ng=4
xrt2a t2a vss vss rppd w=0.5u l=2.8u
xrt2b t2b vss vss rppd w=0.5u l=2.8u
* 3.6 kOhm, a 0.48 V drop; the output common mode must stay low for the comparator's headroom at 1.08 V
xrl2a vdd prep vss rppd w=0.5u l=6.7u
xrl2b vdd pren vss rppd w=0.5u l=6.7u

* offset servo
* transmission gates open the sense path in power-down, so the filter keeps its charge
xsnp senp pdb hp vss sg13_lv_nmos w=1u l=0.13u ng=1
xspp senp pd hp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsnn senn pdb hn vss sg13_lv_nmos w=1u l=0.13u ng=1
xspn senn pd hn vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 2 MOhm per side with 6.5 pF across, a 6 kHz pole; with a DC loop gain of 5.7 at tt the servo's
* corner sits near 40 kHz, where 72 equal bits droop by less than 1 %
xrfp hp fp vss rhigh w=0.5u l=735u
xrfn hn fn vss rhigh w=0.5u l=735u
xcf fp fn cap_cmim w=66u l=66u
* the first device after the filter sets the residual offset, so it is large (0.9 mV sigma)
xas1 an fp sa vss sg13_lv_nmos w=10u l=2u ng=2
xas2 ap fn sa vss sg13_lv_nmos w=10u l=2u ng=2
* 8 uA
xtas sa vbn vss vss sg13_lv_nmos w=5.12u l=0.5u ng=1
* 75 kOhm, gain near 8 ahead of the injector
xrasa vdd an vss rhigh w=0.5u l=27.6u
xrasb vdd ap vss rhigh w=0.5u l=27.6u
* the injector's 24 uA across the 3.2 kOhm loads covers 64 mV at the tap, the o5 offset and the first pair's
xin1 d1p ap si vss sg13_lv_nmos w=6u l=1u ng=1
xin2 d1n an si vss sg13_lv_nmos w=6u l=1u ng=1
xtin si vbn vss vss sg13_lv_nmos w=15.36u l=0.5u ng=1

* threshold taps
* each replica input is the midpoint of prep and pren through two equal resistors, shifted up (thp) or
* down (thn) by the threshold current, so the replica sees exactly the main pair's common mode
* and a mismatch between the two mirrors only moves it by a fraction of the threshold
* 102 kOhm each, 69 % rhigh, which gives the threshold the cascade's falling gain over temperature;
* the pair across prep and pren loads the second stage by 20 %
xrap1 prep xap vss rhigh w=0.5u l=26u
xrap2 xap thp vss rppd w=0.5u l=61u
xran1 pren xan vss rhigh w=0.5u l=26u
xran2 xan thp vss rppd w=0.5u l=61u
xrbp1 prep xbp vss rhigh w=0.5u l=26u
xrbp2 xbp thn vss rppd w=0.5u l=61u
xrbn1 pren xbn vss rhigh w=0.5u l=26u
xrbn2 xbn thn vss rppd w=0.5u l=61u

* threshold bank: half a pmos finger of the hub into 24 nmos fingers gives a quantum of about 35 nA at tt;
* every group is made of the same finger, because narrow devices in weak inversion do not scale with width
* the cascode holds the bank's drains at the diode's voltage, so the groups add up and the supply drops out
xpq qc pr vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xnqc qc qc qd vss sg13_lv_nmos w=2u l=1u ng=1
* 1 um fingers at l = 4 um, small enough for 35 nA each and long enough for a flat output
xnq qd qd vss vss sg13_lv_nmos w=24u l=4u ng=24
xncas tb qc kb vss sg13_lv_nmos w=8u l=1u ng=4

* levels of 12, 20, 28 and 40 quanta (3, 5, 7 and 10 mVpp)
xbk0 kb qd vss vss sg13_lv_nmos w=12u l=4u ng=12
xbk1 k1 qd vss vss sg13_lv_nmos w=8u l=4u ng=8
xsk1 kb lvl1 k1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xbk2 k2 qd vss vss sg13_lv_nmos w=8u l=4u ng=8
xsk2 kb lvl2 k2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xbk3 k3 qd vss vss sg13_lv_nmos w=12u l=4u ng=12
xsk3 kb lvl3 k3 vss sg13_lv_nmos w=1u l=0.13u ng=1

* hysteresis while cmp is low, through hys, which one level up joins loss so a bench can hold it: 7, 5, 5 and 7 quanta, 4.0 to 4.1 dB above each level
* the switches are small, because they carry at most 0.4 uA
xbh0 h0 qd vss vss sg13_lv_nmos w=7u l=4u ng=7
xsh0 kb hys h0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xbh1 h1 qd vss vss sg13_lv_nmos w=5u l=4u ng=5
xsh1 h1x lvl1 h1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsh1c kb hys h1x vss sg13_lv_nmos w=1u l=0.13u ng=1
xbh2 h2 qd vss vss sg13_lv_nmos w=5u l=4u ng=5
xsh2 h2x lvl2 h2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsh2c kb hys h2x vss sg13_lv_nmos w=1u l=0.13u ng=1
xbh3 h3 qd vss vss sg13_lv_nmos w=7u l=4u ng=7
xsh3 h3x lvl3 h3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsh3c kb hys h3x vss sg13_lv_nmos w=1u l=0.13u ng=1

* the bank's sum is sourced into thp and sunk at thn through two mirrors
* l = 8 um against drain-voltage differences, which turn directly into a common-mode error
xtpd tb tb vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xtps thp tb vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xtpc tn tb vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xtnd tn tn vss vss sg13_lv_nmos w=2u l=8u ng=1
xtns thn tn vss vss sg13_lv_nmos w=2u l=8u ng=1

* rectifier and its replica, each common source follows the larger input
* 8 um2 per device, weak inversion for a steep response at the lowest threshold; no capacitor on ra,
* so the conducting device's gate capacitance is bootstrapped
xr1 vdd prep ra vss sg13_lv_nmos w=8u l=1u ng=2
xr2 vdd pren ra vss sg13_lv_nmos w=8u l=1u ng=2
xr3 vdd thp rb vss sg13_lv_nmos w=8u l=1u ng=2
xr4 vdd thn rb vss sg13_lv_nmos w=8u l=1u ng=2
xprd nrd pr vdd vdd sg13_lv_pmos w=52u l=2u ng=6
* 8 uA tails in moderate inversion at l = 2 um, whose mismatch moves ra against rb far less than in weak inversion
xnrd nrd nrd vss vss sg13_lv_nmos w=8u l=2u ng=1
xtra ra nrd vss vss sg13_lv_nmos w=8u l=2u ng=1
xtrb rb nrd vss vss sg13_lv_nmos w=8u l=2u ng=1
* 20 kOhm and 200 fF, 4 ns, average the dips of ra at data transitions
xrfa ra fa vss rppd w=0.5u l=38u
xrfb rb fb vss rppd w=0.5u l=38u
xcfa fa vss cap_cmim w=11.5u l=11.5u
xcfb fb vss cap_cmim w=11.5u l=11.5u

* comparator: pmos pair, mirror load, and a second stage matched to the mirror, so it switches at balance
* pd pulls the first stage low and the second high, which leaves cmp low
* 8 uA tail; pmos inputs for their matching, at fa and fb of 0.2 V to 0.5 V
xpct ct pr vdd vdd sg13_lv_pmos w=52u l=2u ng=6
xpca ca fa ct vdd sg13_lv_pmos w=8u l=1u ng=2
xpcb cb fb ct vdd sg13_lv_pmos w=8u l=1u ng=2
xnca ca ca vss vss sg13_lv_nmos w=2u l=2u ng=1
xncb cb ca vss vss sg13_lv_nmos w=2u l=2u ng=1
xnpd cb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* half the tail current into a copy of the mirror device
xpc2 cs pr vdd vdd sg13_lv_pmos w=26u l=2u ng=3
xnc2 cs cb vss vss sg13_lv_nmos w=2u l=2u ng=1
xppd cs pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n cmp cs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p cmp cs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n loss cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2p loss cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends los_detector
