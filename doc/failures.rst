Design failures
===============

Each note gives what failed, in which run, its cause and the fix. Runs are on the schematic unless the note says otherwise.

Last stage starved by the output stage
--------------------------------------

The first cascade (five stages tapered by h = 1.6, stage 5 at 200 uA into 2.8 kOhm) reached 1.23 GHz at tt in the ac bench, with the gain after stage 4 still flat to 3.1 GHz. Stage 5 drove the output stage's 20 um input pair, the sense filter and its own 200 um rsil load, about 60 fF, a pole near 0.9 GHz. Down-scaling cannot continue into a load of fixed size. The taper was cut to h = 1.2 and the output stage to 14 um at 0.6 mA, which gave 1.85 GHz at tt at the same current density.

Offset loop gain too low
------------------------

The first Gm pair (4 um by 0.5 um devices with 4.2 kOhm of rsil between the sources) gave a DC loop gain of only 1.8 in the loop bench at tt. A second pair (10 um by 0.5 um, 400 ohm) reached 5.2, and the residual offset of 50 mismatch samples still spanned -2.57 mV to 2.16 mV (3 sigma about the mean) against 3 mV. The degeneration and the long devices left too little transconductance. The devices became 16 um by 0.3 um with 200 ohm between the sources, which sets the loop gain near 10 (about 20 dB at tt). The residual offset is now within 1.67 mV and the margin 95 to 100 degrees.

Bandwidth at ss_hot
-------------------

The bandwidth row missed at ss_hot in three recorded attempts before it was met.

#. The sweep's first chosen point (N = 7, h = 1.2, gm/Id 12, Vdrop 0.29 V, T = 1.4) with neutralisation on stage 1 alone gave 2.12 GHz at tt and 1.75 GHz at ss_hot.
#. The same point with neutralisation of 0.8 Cgd on every stage gave 2.34 GHz at tt and 2.00 GHz at ss_hot. The sweep did not model these capacitors yet, so the point was not adopted as it stood.
#. With neutralisation on every stage in the sweep, it chose Vdrop 0.26 V and T = 1.0, predicted 2.34 GHz at tt and 2.16 GHz at ss_hot, and the transistors gave 2.04 GHz and 1.73 GHz. The sweep's chain ended at the output stage's input and left out the output stage's own pole (500 ohm into about 65 fF), so it favoured less feedback.

With the output stage in the sweep's chain, the chosen point became Vdrop 0.27 V and T = 1.2, predicted at 2.31 GHz (tt) and 2.07 GHz (ss_hot). The transistors give 2.25 GHz and 1.91 GHz, which meets the row. The sweep still reads about 8 % high at ss_hot, where the tails sit below their saturation voltage (design review, case 18).

Tail currents away from the finger ratio
----------------------------------------

An operating-point run of the whole amplifier showed the stage 1 tail at 0.90 of its finger ratio to the reference at ss_cold_rlow and at 1.14 at ff_cold. The unit tail device (four 4 um by 0.5 um fingers for 100 uA) loses about 13 % of its current between a VDS of 0.35 V and 0.15 V at tt, and the tails sit between 0.2 V and 0.48 V over the corners while the reference device sits near 0.25 V to 0.35 V. The 1.5 kOhm rsil in series with the reference device's drain lowers its VDS toward the tails', but the error at the cold corners remains. With the 12 um tail finger and the 140 um level shift of the corner work, the tails bench puts the stage 1 tail at 0.97 of its ratio at ss_cold_rlow, 1.20 at ss_hot, 1.22 at tt and 1.35 at ff_cold. The error is now used on purpose (Bandwidth and input capacitance after extraction), and a reference whose drain follows a replica tail node was not built.

Bandwidth margin at the slow hot corner
---------------------------------------

With ss_hot at cap_cmim bcs and the p-n coupling in the wire-load estimates, the ac bench gave 1.81 GHz at ss_hot against the 2.0 GHz that the schematic must hold before drawing, with 30.6 dB at ss_cold_rlow. At ss_hot seven of twelve tails also sat below their saturation voltage. Three recorded attempts fell short before the margin was met. All runs are single-corner ac benches on the schematic.

#. A reference law of T^0.5 instead of PTAT put every tail in saturation at ss_hot and raised the gain at ss_cold_rlow to 31.7 dB, but the bandwidth at ss_hot fell to 1.69 GHz. The lower current there lowers the feedback pairs' loop gain, which carries the bandwidth.
#. Stage currents 1.3 times higher at the same widths, with the loads shortened to hold Vdrop, gave 1.73 GHz at 31.4 dB. With the feedback pairs also 1.3 times larger it gave 1.98 GHz but only 28.6 dB at ss_cold_rlow, and 1.6 times the current gave 2.00 GHz at 27.9 dB. The higher current density lowers gm/Id about as fast as it shortens the stage poles, so current alone does not move the trade between gain and bandwidth.
#. Neutralisation raised to 0.92 of Cgd at cap wcs and a 400 ohm, 0.75 mA output stage each gained about 1.5 %. A stage 1 widened to 50 um reached 1.98 GHz but gave 105.7 fF of input capacitance at ff_cold, over the 100 fF row.

The margin was met by giving every tail and the reference device a 12 um by 0.5 um unit finger. The lower VDSAT lets a steeper reference law of T^0.65 keep every tail in saturation at ss_hot, and the steeper law keeps more current, and loop gain, at ss_hot. With stage 6 on 2 um fingers, the stage 1 load 3 % shorter and the feedback pairs 1.2 times larger, the schematic gives 2.01 GHz at ss_hot with the input common mode 50 mV low and 30.3 dB at ss_cold_rlow. Neutralisation adds little bandwidth here (about 2 % from 0.55 to 0.92 of Cgd), so it is set by the over-neutralisation bound alone.

Offset loop gain at ss_cold_rlow
--------------------------------

The shorter stage 1 load of the bandwidth work lowered the offset loop gain at ss_cold_rlow to 4.6 (13.3 dB in the loop bench), and the residual offset of 50 samples there reached -3.04 mV (3 sigma) against 3 mV. A Gm pair of 20 um with 125 uA tails reached -2.71 mV but needed a further 3 % off the stage 1 load for its DC current, which cost 0.3 dB of gain at ss_cold_rlow. The Gm devices became 32 um by 0.3 um with 4 um of degeneration at the same 100 uA, which gives a loop gain of 6.4 there and -2.36 mV.

Bandwidth and input capacitance after extraction
------------------------------------------------

The first extracted run of the drawn cascade (with the extracted offset loop) missed two rows at once. The bandwidth at ss_hot fell from 2.01 GHz on the schematic to 1.73 GHz with the input common mode 50 mV low, and the input capacitance at ff_cold rose from 92.2 fF to 103.5 fF (106.3 fF at 100 C with the common mode 50 mV high). The extracted wiring of every stage output was 13 to 16 fF against the 5 to 7 fF of the estimate, the coupling between the p and n lines 2.2 to 3.8 fF against 1 fF, and the input line 9.7 fF against 3.5 fF. Removing every wire capacitor from the extracted netlist gave 1.94 GHz, removing only the p-n coupling gave 1.81 GHz, so the wiring cost 11 % of bandwidth. The attempts below are single-corner ac and input_cap benches on the extracted core.

#. The vss shield between the stage 1 input lines and its drain lines was removed and the stage 1 gates contacted at the level of the gate lines, which shortened the gate straps. The input line fell to 7.3 fF and the input capacitance to 101.8 fF, and the bandwidth was unchanged at 1.74 GHz.
#. Stage 1 was narrowed from 44 um to 40 um at the same current density and gain, with its load and neutralisation scaled to match. The input capacitance fell to 93.0 fF at ff_cold, but the bandwidth fell to 1.70 GHz, because stage 1's load resistor grew against the unchanged stage 2.
#. The neutralisation was scaled in the extracted netlist from 0.55 to 1.6 times its size. The bandwidth rose by about 1 % for each 0.15, but the schematic's over-neutralisation bound (0.95 of Cgd at cap wcs) leaves no room. A grounded shield between every p and n line, modelled by moving 70 % of the p-n coupling to ground, gained only 1.4 %.

The rows were met by widening the trade between the gain at ss_cold_rlow and the bandwidth at ss_hot. A longer level shift in the bias tree (140 um of rsil instead of 104 um) lowers the reference device's VDS, so every tail carries more than its finger ratio, most at ss_hot (1.20) and least at ss_cold_rlow (0.97). A reference law of T^0.4 then holds every tail in saturation at ss_hot, which also needed stage 7 and the feedback pairs on 2 um fingers and a 24 um output pair. The freed gain went into larger feedback pairs (9, 7 and 4 tail fingers, loads resized for their current). The extracted core then gives 1.81 GHz at ss_hot with the common mode 50 mV low, 30.2 dB at ss_cold_rlow and 96.2 fF at ff and 100 C. A tail-finger length of 1 um gave a similar trade on the schematic but made the tail row 1.6 times longer than the stage columns, which the layout script does not place.

Model bench
-----------

The first model bench disagreed with the transistors in three ways before its parameters were right. All runs are the model bench at tt on the extracted core.

#. The loop breaks were ngspice voltage-controlled switches. ngspice keeps a switch open in AC whatever its control, so the "closed" transistor reference ran with every loop open (3.01 nV/rtHz against the noise bench's 3.07 nV/rtHz), and the drive at the feedback gates and sense inputs never arrived. The breaks are now a 1 MH inductor that holds every loop closed at DC, with two resistors that the control section alters between 0.01 ohm and 1 TOhm to close the AC path or hold the far side through 1 F.
#. Each node's own noise was first taken as its output noise less the node before it times the stage gain. From stage 5 on the difference was smaller than the error of the two terms and came out negative. Each node's noise is now run with the node before it shorted through 1 F, so it holds that node's own noise alone.
#. The stage offsets were first read with the offset loop open at DC. In a mismatch sample stage 7's node sat at 0.38 V there, where the stages compress, and five samples gave a model offset of -3.12 mV to -0.15 mV against the transistors' -0.33 mV to 0.84 mV. The offsets are now read with every loop closed, with the offset loop's current measured through a 0 V source and its Gm's own offset taken from it. The same five samples then give -0.326 mV to 0.842 mV against -0.327 mV to 0.843 mV.

Sweep against the netlist
-------------------------

The sweep chooses N = 7 and h = 1.2 as the netlist has them, but 13 uA/um, Vdrop 0.26 V, T = 1.2 and PTAT over rsil (shortfall 0.172), where the netlist was drawn at 14.5 uA/um, 0.26 V, T = 1.2 and T^0.4 over rsil (shortfall 0.427 in the sweep). Three attempts to bring the sweep to the netlist's point were run with ``python3 -m fustap.sweep --point 7 1.2 14.5 0.26 1.2 t04_rsil`` on a copy of the sweep, and none was kept.

#. The bias tree's measured tail ratio at each corner (1.22 at tt, 1.21 at ss_hot, 1.00 at ss_cold, 0.97 at ss_cold_rlow and 1.35 at ff_cold, from the tails bench on the schematic) scaled every current and Vdrop in the sweep. The sweep's figures for the netlist's point came close to the transistors' (37.8 dB at ss_hot against 37.2 dB extracted, 2.70 GHz at tt against 2.72 GHz on the schematic), and the chosen law became T^0.4, but the chosen point moved to 13.0 uA/um, Vdrop 0.24 V and T = 1.0 (shortfall 0.262 against 0.608 for the netlist's point).
#. The same with the gain, bandwidth and noise targets at the specification's limits instead of the plan's budgets chose 12.5 uA/um, 0.24 V, T = 1.0 and T^0.4, which misses only gm1 at ss_hot.
#. The same without the headroom targets chose 19 uA/um, 0.32 V, T = 1.6 and PTAT, with a tail 217 mV below its saturation voltage at ss_hot.

In every attempt the sweep's headroom model puts the netlist's point 35 mV below saturation at ss_hot, where the tails bench on the schematic keeps every tail at least 2.2 mV above it. The sweep's first-order tail model (one VDSAT per finger at the reference's current, a fixed VGS per stage) is the cause, and the sweep still departs from the netlist in density, Vdrop and T.

Reference device in triode at the hot crossed corners
-----------------------------------------------------

``make crossed`` runs every block's short benches once at the crossings that the specification's ranges allow: each MOS corner (ss, tt, ff) against both rsil and both cap_cmim corners, each at 1.08 V and 1.32 V and at 0 C and 100 C, with the cascade and offset loop extracted (doc/crossed_corners.md). Every row of the specification held there. The tails bench on the schematic did not: at 100 C and 1.08 V, and nowhere else, tails sat below their saturation voltage at ff (-106 mV with rsil wcs, -85 mV with rsil bcs), at tt (-26 mV, and -29 mV with rsil wcs) and at ss with rsil bcs (-11 mV). There every tail but those of stage 1 and the offset Gm is below it, and at ff the tails of stages 2, 4 and 6, the feedback pairs and the output stage are the furthest below.

Cause: the bias tree's level shift (140 um of rsil in series with the reference device's drain) holds the reference device's VDS at its VGS less a drop that grows with T^0.4. The reference device runs in weak inversion (VGS 0.25 V to 0.39 V), so its VDS is already below its saturation voltage at tt (0.126 V against 0.137 V) and at ss_hot (0.103 V against 0.161 V), and at ff, 100 C and 1.08 V it falls to 45 mV (an operating-point run of a copy of the tails bench that also prints the reference device, at five locked corners and four crossings). The stage 1 tail then carries 1.44 times its finger ratio at tt, 100 C and 1.08 V, up to 2.1 times at ff and up to 2.4 times at ff and 1.32 V (tails bench, which prints the stage 1 tail's ratio alone). The larger Vdrop pulls every stage's common mode down onto the next tail. The same current takes the supply power to 17.2 mW (ff, rsil bcs, 100 C, 1.32 V) and the eye height to 1.53 V. The power row holds at the typical corner only, and nothing in the specification bounds the swing.

No fix was taken. The mend is a reference device whose drain follows a replica of a stage's common mode less its input device's VGS, so that every tail stays at its finger ratio. By arithmetic on the ratios that the tails bench measures (not a run), a ratio held near 1.06 with a law near PTAT would keep the netlist's currents at ss_hot and ss_cold and lower those at tt and ff_cold by about 13 % and 26 %. The replica needs a follower above the reference device, because the reference device's VGS (0.3 V) is below the tails' VDS at the fast corners. Two trial bias trees were run in a copy of the project, each with a PTAT law in the bench reference, on the schematic (a copy of the tails bench that also prints the reference device's VDS, and the ac bench), and neither was kept.

#. A replica input device (6 um) between the iref node and the reference device's drain, its gate on a replica of stage 1's output common mode (two unit fingers from the mirror gate through 352 um of rsil), a follower from the iref node to the mirror gate and 5 pF on the iref node. The replica's current comes from the same gate, so the loop has a second state (gate high, replica common mode at ground, replica device off), and the operating point settled there at tt, ss_hot, ss_cold and ss_cold_rlow.
#. The same with the replica common mode from an rhigh divider at 0.75 of vdd. The stage 1 tail then sat at 1.03 to 1.08 of its finger ratio over every crossing, and at the nominal input common mode every tail held its saturation voltage at 100 C and 1.08 V at tt and ff, but at ss with rsil bcs the least sat 18 mV below it. The ac bench gave 2.09 GHz at ss_hot (2.13 GHz with the netlist's bias tree) and 30.5 dB at ss_cold_rlow, but 29.2 dB at ff_cold (35.7 dB with the netlist's bias tree): with the ratio held, the cold ff corner loses about a quarter of its current (by the same arithmetic), which lowers Vdrop in every stage.

The netlist's level shift gave the fast corners more current than the slow ones, which held the gain at ff_cold. A replica reference must get that from its law or its replica, and its start-up and its loop's stability must be shown. The case was closed by the bias tree of the next note.

Margin over mismatch and the reference tolerance
------------------------------------------------

With the locked mismatch rows, 20 samples on the extracted core took the gain to 29.9985 dB at ss_cold_rlow (sample 3) and the bandwidth to 1.791 GHz at ss_hot, and 3 % less reference current broke both rows. The margin came from the mirror error of the previous note. The attempts below were run as single-corner ac, tails and operating-point benches, first on the schematic and then with the drawn cascade and offset loop extracted.

#. Every tail held at its finger ratio by a replica reference, with the T^0.4 law and the old cascade, gave 28.8 dB at ff_cold on the schematic. Held at its ratio, the cold fast corner loses the current that the mirror error gave it, and no single law for every tail gave both 30 dB at ff_cold and 1.8 GHz at ss_hot.
#. A reference with a beta-multiplier law gave ff_cold more current than ss_hot, the wrong way for the bandwidth, and was not kept.
#. The feedback pairs' tails on their own line, whose current follows iref times rsil over rppd once, spread the feedback current over the corners too little. The square of the ratio, two translinear loops in weak inversion, added 0.6 dB at ff_cold and 4.4 % of bandwidth at ss_hot against the single ratio, and was kept.
#. Feedback current moved from pair 2 to pair 6, and a wider output pair (5.6 % of bandwidth per dB of gain), each traded gain for bandwidth at a worse rate than the feedback law, and neither was kept.
#. A PTAT reference whose replica pair device had a resistor in its drain had a second operating state, with the pin pulled to 6 V through the 1 TOhm shunt and the replica off. The replica's gate now comes from a resistive divider on vdd.
#. A follower from the pin to the tail gates made every operating point about five times slower (34 s against 8 s for two offset samples), and the reference loop needed its own compensation. It was replaced by one tail unit under rppd between the pin and the gates. With that unit 4 um wide the stage 1 tail reached 1.166 of its ratio at ff, 100 C and 1.32 V, because the replica left saturation; at 16 um it stays under 1.09.
#. The first output stage of 28 units gave a settled swing of 741 mV at a crossing, above 720 mV. It has 25.
#. With the main reference at four units, its own mismatch, common to every tail, was about 0.40 dB of the gain's sigma in 20 samples. Eight units took it to 0.32 dB.
#. With the divider at 0.79 of vdd the stage 1 tail sat at 0.8995 of its ratio at ss with rsil bcs, 0 C, 1.08 V and the input 50 mV low. At 0.787 it holds 0.903.

The bias tree that was kept holds the main reference at a tail's VDS under a replica pair device, sets its gates one rppd drop under the pin, and feeds the feedback pairs from a reference of their own at the replica tail node, through the squared law. Against the main tails, the feedback tails then carry 0.59 of a finger's current at ff_cold and 0.88 at ss_hot. The second rppd of the law (18.03 um) sets the trade between the gain at ff_cold and the bandwidth at ss_cold, each with iref 5 % low and the input 50 mV low. Every row and the locked mismatch rows are met with it on the extracted core.

Bias loop bench
---------------

The first bias_loop bench took the current part of the double injection with the wrong sign and gave phase margins near 445 degrees, which no real loop has. The sign was corrected before any margin was recorded.

Model bench on a collapsed amplifier
------------------------------------

With the planted stage 1 tail at 12 of 48 fingers the amplifier's response no longer crosses -3 dB below its 100 MHz gain, and the model bench stopped before it printed anything, so the planted fault was reported as not caught by the model's gain. The bench now prints every figure that has a value and names the others, and the model's gain (-32.5 dB at tt) fails its row.


Metal3 spacing in the cascade after the feedback pairs grew
-----------------------------------------------------------

With the feedback pair around stages 2 and 3 at 27 fingers, the layout script moved stage 3's source drop to the right of the pair's keep-out, 0.27 um from the o3p drop, and KLayout DRC of the cascade reported Metal3 spacing (M3.b) there. The keep-out now ends 0.9 um short of the output drop, and DRC and LVS pass (``signoff run signoff/cascade.toml``).

Detector levels in a DC sweep with the hysteresis closed
--------------------------------------------------------

The first level bench swept the DC-equivalent input up and down with the comparator's hysteresis closed. At each trip the comparator snaps through its own feedback, Newton fails and ngspice falls back to gmin stepping, which took 160 to 200 CPU seconds a run, and at ss_cold and ss_cold_rlow the fallback failed altogether ("timestep too small, trouble with node iref"). The hysteresis select is now a port pair of fustap_core (dloss, dhys) that the bench holds: one continuous sweep runs every setting with the hysteresis held on (deassert) and off (assert), with the input returning to zero before each change. Every corner converges in 48 to 66 CPU seconds.

Lane bench with unknown logic outputs at the operating point
------------------------------------------------------------

The first whole-lane run with the detector on transistors showed los high through the first burst and low in the gap. d_cosim's outputs are unknown until the logic's first clock edge, and the bridge drove them to half of dvdd for the operating point, so pd_on was half on: the sense switches of both offset loops were partly open and their filters took a charge unlike operation, which they held for microseconds. Unknown outputs now read 0, so the operating point is the powered lane.

Lowest detector level over mismatch
-----------------------------------

The assert level of the 3 mVpp setting misses its 3 dB window in mismatch samples at ss_cold_rlow, and in some samples the comparator reads signal with no input at the assert threshold (los_levels bench, 20 samples, schematic). At the lowest threshold the rectifier's common source sits in its square-law range, where it moves by only about 7 mV between no input and the assert level, while the offsets between rectifier and replica (the followers, their tails, the threshold mirrors) and the comparator's own offset reach a few millivolts. Three recorded attempts:

#. First cut, rectifier, replica and comparator inputs 8 um by 1 um: the 3 mVpp assert level from 0.53 mVpp to 3.5 mVpp, and 2 of 20 samples read signal with no input.
#. The same devices at 16 um by 2 um (four times the area): 1.4 mVpp to 3.4 mVpp with the trips of both input signs averaged, still 2 of 20 samples with no clean dark reading.
#. At 32 um by 4 um: 0.77 mVpp to 3.1 mVpp, 1 of 20 samples without a clean dark reading, so the pair areas no longer set the spread.

The design keeps the first cut's sizes, because the larger rectifier devices load the amplifier's output and slow its response to data (below). A gain ahead of the rectifier that rises at the low settings, so that the lowest threshold sits in the rectifier's linear, peak-following range, is the fix not yet built, and the rows stand in the pending list with these figures. The same samples fail power_down_dark_mismatch (3 of 20 read a dark input as signal after pd falls). With the o5 tap (Detector response to data) the same run gives 1.0 mVpp to 3.8 mVpp at the 3 mVpp setting with 3 of 20 samples reading signal with no input, the 5 mVpp setting 3.3 dB to 7.7 dB low in 3 samples, and 4 of 20 samples reading a dark input as signal after pd falls.

Detector response to data
-------------------------

The levels come from a DC-equivalent sweep, which assumes that the rectifier reads data of amplitude V as it reads a DC difference V. The detector's first amplifier, two stages on o4 with rppd loads of 10 kOhm and 14 kOhm, had its gain down from 7.3 at 10 MHz to 3.7 at 300 MHz and 1.4 at 1 GHz at tt (an AC run of the whole amplifier from o4 to the rectifier's inputs), so a 20 mVpp PRBS7 reached the rectifier well below its DC-equivalent size. In los_run at tt the 3 and 5 mVpp settings deasserted on it within 10 ns and 16 ns, and the 7 and 10 mVpp settings (DC-equivalent deassert 10.8 mVpp and 14.6 mVpp) only during the pattern's run of 72 equal bits. A stepped 100 MHz sine at the 5 mVpp setting deasserted at 15.0 mVpp and asserted at 7.5 mVpp, against 8.1 mVpp and 5.1 mVpp from the DC sweep (los_sine bench, run once at tt). A trial that quartered the second stage's load and doubled the first stage's current (and a cap on the rectifier's common source) moved the settings' data response by little, because the first stage, held to 4 um devices by the tap's 5 fF, then set a pole near 500 MHz.

The detector now taps stage 5's output (o5), 12.1 times the input at tt against 4.6 at o4, so a gain of 2.8 from the tap to the rectifier keeps the rectifier's signal, the replica and the threshold bank as they were, and both gain stages can run on low loads. The attempts below were transient runs of the los_run deck at tt, and at ff_cold where named, with the detector's sizes as deck parameters, and AC runs of the same netlist from the input through o5 to the rectifier's inputs (schematic detector, extracted cascade and offset loop). They name the 10 mVpp setting unless they say otherwise.

#. Stages of gain 1.2 and 2.3 on rppd loads of 3.2 kOhm and 3.6 kOhm, at twice and four times the former stages' currents: the tap-to-rectifier gain was 2.79 at 10 MHz and 1.80 at 1 GHz, and the gain from the input to the rectifier fell by 3 dB at 0.79 GHz. The 7 mVpp setting deasserted after 19 ns, but the 10 mVpp setting only in the run (56 ns). The pattern's peaks reached 0.37 V at the rectifier's inputs against 0.385 V in the run, but their mean magnitude was 0.225 V. The rectifier's common source follows the larger input down into every transition and its filter averages it, so the rectifier reads the mean magnitude, and slow edges cost more than the lost peak.
#. A capacitor on the rectifier's common source and the same on the replica's (100 fF, then 1 pF), so that the common source holds the peaks across transitions: the comparator's input moved by 5 mV of the 14 mV it lacked, and the 10 mVpp setting still deasserted only in the run. In weak inversion a held common source settles where the pair's mean current meets its tail current, which on the run's waveform lies about 0.1 V (differential) below the pattern's peaks.
#. A cap_cmim across each stage's degeneration resistor (150 fF and 290 fF), which puts a zero near 600 MHz over each stage's load pole: tap to rectifier 2.79 at 10 MHz, 3.09 at 1 GHz and 2.16 at 2 GHz, input to rectifier within 3 dB up to 1.81 GHz (los_ac bench, tt). The 10 mVpp setting deasserted after 26 ns and the comparator stayed high through the run, with a mean magnitude of 0.31 V at the rectifier's inputs. The 1 pF hold capacitors of the second attempt added nothing here and were left out. At ff_cold, where the cascade's gain is 1.1 dB below tt's and the setting's DC-equivalent deassert level is 16.1 mVpp, the 10 mVpp setting deasserted only in the run (52 ns, los_run).
#. Source capacitors of 220 fF and 440 fF, zeros near 400 MHz: tap to rectifier 2.79 at 10 MHz, 3.20 at 300 MHz, 3.50 at 1 GHz and 2.30 at 2 GHz, input to rectifier within 3 dB up to 1.91 GHz (los_ac bench, tt). At ff_cold the mean magnitude at the rectifier's inputs was 0.87 of the run's level and the 10 mVpp setting deasserts after 27 ns. With 290 fF and 600 fF it deasserted after 20 ns, but the gain at 300 MHz was 2.2 dB above DC, so data with long runs and short ones would read differently.

The fourth attempt is the design. The capacitors change no DC figure, so the level runs of the third attempt stand for it. Its data response, its levels and the amplifier's own rows are in the table, all from the fustap configuration on the schematic detector.

.. list-table:: Detector with the o5 tap and source capacitors
   :header-rows: 1
   :widths: 34 22 44

   * - Bench
     - Corner
     - Result
   * - los_run, 3 / 5 / 7 / 10 mVpp
     - tt
     - deasserts after 8.0 / 9.9 / 12.8 / 20.8 ns, run_cmp_least 1.00 at every setting
   * - los_run, 10 mVpp
     - ss_hot, ss_cold, ss_cold_rlow, ff_cold
     - deasserts after 21.6 / 16.7 / 15.0 / 26.9 ns, run_cmp_least 1.00
   * - los_run, 3 mVpp
     - ss_hot, ss_cold, ss_cold_rlow, ff_cold
     - deasserts after 9.4 / 7.8 / 7.1 / 7.3 ns, run_cmp_least 1.00
   * - los_levels, assert / deassert, mVpp
     - tt
     - 2.72 / 4.61, 5.05 / 7.69, 7.09 / 10.76, 9.38 / 14.63; hysteresis 3.63 dB to 4.59 dB
   * - los_levels, worst assert error and hysteresis
     - ss_hot, ss_cold, ss_cold_rlow, ff_cold
     - assert within 1.29 dB of every setting, hysteresis 3.14 dB (ss_cold) to 4.73 dB (ff_cold), comparator low with no input
   * - los_levels, iref at 0.95 and 1.05 of its law
     - ss_hot, ss_cold, ss_cold_rlow, ff_cold
     - assert within 2.08 dB (the 3 mVpp setting at 2.36 mVpp, ss_cold and ss_cold_rlow at 1.05), hysteresis 3.14 dB to 5.46 dB
   * - ac
     - tt
     - 33.22 dB, 2.010 GHz (1.930 GHz with the routes doubled)
   * - ac
     - ss_cold
     - 34.87 dB, 1.901 GHz (1.833 GHz with iref 5 % low and the common mode 50 mV low, 1.826 GHz with the routes doubled)
   * - eye
     - tt
     - 569 mV
   * - power
     - tt
     - 9.72 mW, 0.32 mW above the former detector
   * - lane, 5 mVpp setting
     - tt
     - los falls 99 ns into the first burst, rises 149 ns after the input stops and falls 65 ns into the second burst; no bit error in 405 bits, muted output 9.7 mVpp
   * - power_down
     - all five
     - 3.95 uA at tt, 5.16 uA at ff_cold and 17.5 uA at ss_hot (16.2 uA with the former detector), comparator low on a dark input after pd falls
   * - los_sine, 5 mVpp setting
     - tt
     - deasserts at 13.4 mVpp, asserts at 6.0 mVpp (DC sweep 7.69 / 5.05), because a sine's mean magnitude is 2/pi of its peak

The detector's own offset loop has a DC loop gain of 5.7 at tt against 12.6 before (operating point with the loop held and its sense input stepped by 1 mV), because the first stage's loads are a third as large. Its corner falls to about 40 kHz. For a given offset at the tap the residual referred to the input is smaller than before, because the tap is 2.6 times larger. The mismatch rows at ss_cold_rlow, the squelch, pd_wake and wake benches, and the lane bench at the corners other than tt were not run on this design.

The behavioural model takes the detector's amplifier as a gain with poles and zeros and reads data as the mean magnitude at the rectifier of PRBS7 shaped by the source-to-tap response and that amplifier. With the model's parameters at tt it reads 0.46 for the former amplifier (one pole at 0.3 GHz) and 0.95 for the third attempt's (two zeros and four poles fitted to its AC response), against 0.35 and 0.81 at the rectifier's inputs in los_run at tt. The model is linear and reads high by 0.1 to 0.15, so it ranks amplifiers and the transistor run decides.

The wider stages cost power. In a partial run of ``signoff run signoff/schematic.toml`` (all 100 power runs) the supply power reached 13.08 mW at ff with rsil bcs, 100 C and 1.32 V, over the power_range row's 13 mW, which the former detector met. That row stands in the pending list. The second stage's 136 uA per side follows the PTAT reference and grows most at the fast, hot corner, so a tail that does not rise with temperature there is the next step.

Operating point with the divider's power-down switch at the bottom
------------------------------------------------------------------

With the bias tree's power-down switch between the replica divider and vss, the first sign-off run of the detector's design had no operating point in a few mismatch samples and tolerance runs at ss_cold and ss_cold_rlow (gmin stepping, source stepping and the transient operating point all failed, with the bench reference's node at NaN). Removing that switch alone cured the failing samples, and a pmos switch between vdd and the divider's top (gate pd) does the same job without the failure (two samples at ss_cold and ss_cold_rlow, ac bench). The top resistor is 0.1 um shorter for the switch's 0.2 kOhm.

Wake-up from a 0 V supply
-------------------------

Since the detector, the level shifters and the squelch devices joined the top level, the wake bench (100 ns supply ramp from 0 V with uic) stopped with "timestep too small" 65 ns to 110 ns into the ramp at every corner, also with gear integration, with dvdd ramping beside vdd and with 100 iterations a time point. Each stop fell exactly on an edge of the input pattern (65.4 ns at tt and ss_cold, 73.4 ns at ff_cold) with a step of 1e-23 s, so ngspice's step control, not the circuit, failed there. With a 20 ps ceiling on the step the bench runs again: the first 100 error-free bits begin 6.7 ns (ss_hot) to 42 ns (ff_cold) before the supply reaches 90 % (signoff sim of the wake bench at the locked corners, schematic).

Solver option and flow in the CI run
------------------------------------

The CI run of the detector's design (bash .ci/run in a fresh clone) lost the noise and model rows, because ngspice's KLU solver, added to every bench for speed, does not support .noise, and the model fault then failed without the fault. The option was removed (noise bench at tt: 3.27 nV/rtHz again). The same run lost the flow's rows: flow/run.sh inherited the jobserver flags of ``make test`` and the flow's own make broke its target order. The script now clears MAKEFLAGS, and ``make -j 2 flow`` routes the logic with the figures of its first run.

Operating points lost to the iteration limit
--------------------------------------------

After the KLU option was removed, runs at the cold corners still had no operating point in about one mismatch sample in a hundred (gmin stepping, source stepping and the transient operating point failed, "trouble with node iref"). The benches had started with gmin stepping (noopiter) and ngspice's 100 Newton iterations. Runs of the saved decks of the failing samples, schematic of the detector:

- 1000 iterations a gmin or source step recovered offset sample 44 at ss_cold_rlow and window sample 9 at ss_cold_rlow with the input 50 mV low (0.146 mV, 33.08 dB). The whole ac and offset benches with that limit (signoff sim, 500 runs) then had no operating point in window sample 1 at ss_cold_rlow and offset sample 30 at ss_cold, which also fail with 100 iterations.
- More stepping (gminsteps=100, or srcsteps=100, on the first two) and a transient operating point with the supplies ramped in 100 ns steps (optran, on all four) recovered none of them.
- A first Newton try of 1000 iterations before the stepping recovered all four, but a typical operating point then took 2.4 times as long, because that try never converges.
- A first try of 300 iterations, with 300 a step and 500 a DC sweep point (benches/source.inc), recovers all four (33.42 dB, -0.173 mV) at about 2 s more an operating point (7.5 s against 5.4 s for the offset bench at tt). The model bench's twenty AC runs keep gmin stepping straight away.

None of the 242 ac and offset runs of a partial sign-off run made after this change (the o5 tap merged) lost its operating point, so the window and offset rows left the pending list. The CI run of the merged design then found offset sample 47 at ss_cold without an operating point after gmin stepping, source stepping and the transient operating point, so offset_every_corner is back in the pending list. Each setting of the solver moves which few samples fail, and none was found that converges in every run; the cause in the circuit (the node named is the reference pin, iref) is not found yet.

The swing bench still failed with the larger limits, because the detector's own offset loop was closed in its DC sweep, and its integrator chased the limited DC that the open main loop leaves at o4. The bench now holds that loop as it holds the main one, which is what a run of equal bits does, and the failing point gives 507 mV (runs of the saved decks of that CI run with only these changes, schematic of the detector).

Substrate ties of the offset loop's Gm row
------------------------------------------

The drawn offset loop had one substrate tie, the strip under the tails, and the top edge of the Gm row's N+ active lay 20.1 um above it, beyond the 20 um that LU.b allows, at each of the row's six devices. A KLayout run of LU.b that measures each part of the N+ active found the six; the kit's deck in the sign-off run passed them, because it flags an N+ region only where no part of it comes within 20 um of a tie. A tie now stands beside each end dummy of the row, joined to the dummy's vss metal1, inside the block's former outline. ``signoff run signoff/offset_loop.toml`` passes DRC, LVS and the filter pole with them (area 5,141 um2 and 182 fF of extracted wiring, as before).
