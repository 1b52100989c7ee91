Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and who reported only faults they could show with a failing case. A second reading of the plan added cases 14 and 15. The design as built departs from the plan (neutralisation on every stage, seven stages at h = 1.2, a 0.6 mA output stage, a lightly degenerated Gm pair, a level-shifted reference device, split wire loads), so it was reviewed again by a reviewer who had only the requirements and the built design. That review, which ran its own ngspice cases on the schematic, gave cases 19 to 23. The table keeps each case, its severity, the fix taken into the design and the test or run that covers it. A run named here is a row of ``signoff run signoff/fustap.toml``. Figures quoted in cases 1 to 23 are from the schematic of their time, and the rows named as tests now run on the extracted cascade and offset loop, except tail_headroom, which reads the schematic by instance name. Every part that a case waited for is now built.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - rsil is 1.40 times nominal at ss_hot, so every load pole falls with it. A plain taper reaches about 2.0 GHz at tt and 1.45 GHz at ss_hot, short of 1.8 GHz after extraction.
     - serious
     - Bandwidth budgeted at ss_hot (2.0 GHz on the schematic). Active-feedback pairs around stage pairs. The sweep judges bandwidth at ss_hot and prints the plain taper beside the chosen point.
     - bandwidth at every corner (1.91 GHz at ss_hot); the sweep's prediction beside it in the README
   * - 2
     - Stage 1 sized for noise alone has 130 to 290 fF of input capacitance per side with Miller, against 100 fF.
     - serious
     - Stage 1 sized from the input capacitance budget with Miller at ff_cold. Neutralisation capacitors of 0.8 Cgd. No feedback pair on the stage 1 output.
     - input_capacitance at every corner (93.7 fF at ff_cold); input_noise at ss_hot (3.78 nV/rtHz)
   * - 3
     - With a fixed reference current, rsil at bcs and 0 C costs 2 dB of gain per stage, leaving under 30 dB. The plain (gm/Id) Vdrop gain formula leaves out ro.
     - serious
     - Tail currents follow a reference voltage over a kit rsil, so Vdrop tracks the load resistors. The sweep and the benches use A = gm (R || ro).
     - gain at ss_cold_rlow (30.6 dB) and ff_cold; eye_height at every corner
   * - 4
     - A PRBS source that starts on a bit level charges the offset loop with a false offset that outlasts the 51 ns eye window, closing the eye at ss_cold_rlow.
     - serious
     - The source sits at zero differential at t = 0 and starts its first bit at 1 ns. The eye bench prints the filter voltage at the start and end of the measured period.
     - eye_height at ss_cold_rlow (491 mV); tests/test_prbs.py checks the zero start
   * - 5
     - With the Gm drains swapped, the loop bench as first planned still reports a margin above 60 degrees, and single-leg injection measures T/(2 + T).
     - serious
     - Equal and opposite injection in series with both sense inputs. Margin is 180 degrees plus the phase unwrapped from 100 Hz, negative where Re T at 100 Hz is not positive or T never crosses 0 dB.
     - loop_stability at every corner; the swapped_loop_drains fault (margin -84 degrees at tt); tests/test_loop.py on T = +10/(1 + jf/49 kHz) and its negative
   * - 6
     - The filter's rhigh, the Gm drains and the rsil body capacitance were left out of the sweep, 10 to 20 % of bandwidth.
     - serious
     - The sweep carries every one of these loads and the output stage pole. The rhigh at the sense end has a short head segment so its body capacitance stays off stage 7.
     - bandwidth against the sweep's prediction (README); model_agreement, whose block runs carry these loads as the extracted netlists hold them (3.6 % at worst)
   * - 7
     - At ss and 0 C the stage Vgs leaves the tail about 0.11 V at 1.08 V, and the Gm current lowers the stage 1 output further.
     - serious
     - The sweep bounds Vdrop by the tail headroom at ss_cold_rlow and counts the Gm current in R1. The ac bench prints VDS - VDSAT of every tail.
     - ac bench operating point at every corner; see case 18 for ss_hot
   * - 8
     - The lower cutoff reaches 1.0 to 1.5 MHz at ss_hot, and two grounded 6.5 pF capacitors are large.
     - minor (stretch)
     - One floating 3.3 pF cap_cmim with 1 MOhm of rhigh per side, loop gain near 10.
     - lower_cutoff at every corner (0.24 MHz at ff_cold)
   * - 9
     - The plan's current table understated stages 2 to N.
     - minor
     - Currents come from the sweep.
     - power at tt (6.97 mW)
   * - 10
     - A fixed voltage over rsil raises the ss_cold_rlow current to 1.33 times and leaves a tail below its saturation voltage after a node that also carries feedback current.
     - serious
     - PTAT voltage over rsil. Loads that carry feedback or offset current are sized for the sum.
     - ac bench tail margins at ss_cold_rlow (21 mV and more); gain at ss_cold_rlow
   * - 11
     - A fixed voltage over rsil cuts the ss_hot current to 0.72 of tt, and the noise reaches 3.8 to 4.1 nV/rtHz.
     - serious
     - PTAT over rsil keeps 0.89 of the tt current at ss_hot. The sweep judges noise and gm1 at ss_hot.
     - input_noise at ss_hot; the sweep's gm1 (5.06 mS, short of its 6 mS budget, noise row met)
   * - 12
     - The active-feedback pairs are feedback amplifiers with no stability figure.
     - serious
     - The row feedback_stability bounds the peaking above the 100 MHz gain at every corner.
     - feedback_stability at every corner; the uncrossed_feedback_pair fault, see case 16
   * - 13
     - Device capacitances are about 4 % higher at ff_cold and the cap_cmim 10 % lower, so a stage 1 sized from tt data misses its budget there.
     - minor
     - Device data at every corner, stage 1 sized at ff_cold with the bcs capacitor.
     - input_capacitance at ff_cold

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The input common mode may sit 50 mV below vdd - 0.25 V, where stage 1's tail runs out of headroom at 1.08 V, ss and 0 C, while every bench drove the nominal common mode. The case held in part. At ss_cold_rlow with the input at vdd - 0.30 V the stage 1 tail sits 5 mV below its saturation voltage, and the gain falls by only 0.16 dB because stage 1 runs at 11.2 uA/um.
     - serious
     - Stage 1 is sized by the sweep for an input at vdd - 0.30 V. Gain, bandwidth, noise and eye height are also run at both ends of the window (rows gain_input_window, bandwidth_input_window, input_noise_input_window, eye_height_input_window).
     - the four window rows at every corner (worst 30.4 dB, 1.90 GHz, 3.84 nV/rtHz, 488 mV, all at the low end)
   * - 15
     - Drawing a block would delete the wire load of routes between blocks that no extraction contains, hiding about 7 ps on stage 7.
     - serious
     - The estimated loads are split into wires_cascade (inside the cascade cell, removed when it is drawn) and wires_route (routes between blocks, kept until the top-level routing is extracted).
     - circuits/fustap.sp; wires_cascade left the top level when the cascade was drawn, and wires_route remains

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The peaking row does not catch a feedback pair whose drains are exchanged. The pair then feeds back positively with a loop gain above 1, its balanced operating point is unstable and the small-signal gain shows a low-pass of 0.47 GHz at 51.7 dB with 0.18 dB of peaking. The eye at tt still has no bit errors, with 0.51 UI of jitter.
     - serious
     - The feedback pairs' gates became ports of the cascade, joined one level up, so the feedback bench opens each pair in turn with equal and opposite injection and prints its loop gain, the sign of its low-frequency part and its phase margin (negative for a pair that feeds back positively). A project row bounds the least margin at 45 degrees.
     - feedback_pair_stability at every corner on the extracted core; the uncrossed_feedback_pair fault fails it and bandwidth (two entries)
   * - 17
     - The measured Cgd of sg13_lv_nmos is about 0.25 of Cgg, not 0.47, so stage 1 neutralisation frees less width than planned and gm1 stays near 5 mS at ss_hot.
     - minor
     - Neutralisation on every stage, which the sweep models. The noise row holds at 3.78 nV/rtHz.
     - input_noise at ss_hot; fustap/data/devices.json from ``make devices``
   * - 18
     - PTAT over rsil raises Vdrop to about 0.33 V at ss_hot, where vdd is 1.08 V. The tails of stages 2 to 7, the feedback pairs and the output stage then sit up to 34 mV below their saturation voltage (ac bench operating point at ss_hot), so their currents depend on VDS. The rows still hold there (39.2 dB, 1.91 GHz, 3.78 nV/rtHz).
     - serious
     - Tails of 12 um by 0.5 um fingers (lower VDSAT), a reference law of T^0.4, stage 7 and the feedback pairs on 2 um fingers and a 24 um output pair. The sweep judges headroom at ss_hot and ss_cold_rlow.
     - tail_headroom in signoff/schematic.toml at every corner and both ends of the input window (least 2.2 mV, stage 1 at ss_cold_rlow with the common mode low)

Review of the built design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The bandwidth at ss_hot with the input common mode 50 mV low is 1.90 GHz, 6 % above the row, while the layout is expected to cost about 10 %. Doubling every estimated wire load gives 1.73 GHz. A faster output stage (400 ohm, 0.75 mA) reaches 1.99 GHz but drops the gain at ss_cold_rlow to 29.8 dB.
     - serious
     - The schematic reached 2.01 GHz at ss_hot before drawing (Design failures, Bandwidth margin at the slow hot corner). Extraction then cost 11 % and the design was reworked on the extracted core (Design failures, Bandwidth and input capacitance after extraction). A stretch row runs the routes between blocks at twice their estimate.
     - bandwidth and bandwidth_input_window at ss_hot on the extracted core; bandwidth_route_doubled (stretch)
   * - 20
     - The input capacitance was not run at the ends of the common-mode window. At ff_cold it is 94.6 fF with the common mode 50 mV high, against 93.7 fF at the centre, which leaves less margin than the 7 fF estimated for the input route.
     - minor
     - Row input_capacitance_input_window added. The input route estimate must stay below 5 fF in the layout.
     - input_capacitance_input_window at every corner (94.6 fF at ff_cold)
   * - 21
     - The tails leave the finger ratio over the corners (0.90 of it for stage 1 at ss_cold_rlow, 1.14 at ff_cold), and at ss_hot 7 of 12 tails sit below their saturation voltage. The gain then spans 33.9 dB at ss_cold to 39.2 dB at ss_hot on the same resistor corner. A longer level-shift resistor (160 um) gains 0.95 dB at ss_cold_rlow and reaches 2.00 GHz at ss_hot but drives the reference device into triode at ss_hot.
     - minor (sets the margin of case 19)
     - In part. The law carries less slope (T^0.4) with lower-VDSAT tails. The finger-ratio error remains (stage 1 tail at 0.97 of its ratio at ss_cold_rlow, 1.20 at ss_hot, 1.35 at ff_cold) and is set by a longer level shift so that it favours the two binding corners. The replica-held reference of case 41 later closed it.
     - tail_ratio_low and tail_ratio_high at every crossing (signoff/schematic.toml)
   * - 22
     - The eye bench runs without mismatch. With the worst residual offset of the 50 tt samples applied at ss_cold_rlow, the jitter rises from 0.009 UI to 0.072 UI and the eye height falls from 491 mV to 484 mV. Scaled to the 3-sigma residual at that corner the jitter is estimated near 0.1 UI.
     - minor (stretch row)
     - Rows eye_height_mismatch and ddj_mismatch (stretch) run five fixed-seed mismatch samples at ss_hot and ss_cold_rlow on the extracted core.
     - eye_height_mismatch and ddj_mismatch
   * - 23
     - The neutralisation capacitors are 0.8 of Cgd in the sweep's device data (VDS 0.5 V), which an AC run at the stage 1 bias shows as 0.65 of the Cgd there (11.8 fF against 18.2 fF). On stages 3, 5 and 7 the Cgd of the feedback devices sits in parallel, and on stage 3 at ss_hot the total reaches 0.995 Cgd, close to over-neutralisation once layout coupling adds to it.
     - minor
     - Every neutralisation capacitor is sized to 0.95 of the main device's operating-point Cgd at ss_cold (cap wcs), counting the Cgd of the feedback device across the same nodes on stages 3, 5 and 7, so it sits near 0.78 at cap bcs. Stage 7's capacitor is at 0.98, the smallest side (1.54 um) that the layout drew without a DRC error. The in-phase and Miller couplings between stages in the layout are 0.2 to 0.8 fF each and nearly cancel.
     - feedback_stability (peaking) and feedback_pair_stability at every corner on the extracted core

The same review found no latching or hysteresis in the feedback pairs (DC sweeps in both directions at ss_hot and ff_cold, with the offset loop open), no negative input capacitance from 1 MHz to 40 GHz at any corner, no bit errors under an overload of 400 mVpp to 1 Vpp, an offset-loop range of at least 8 sigma of the raw offset, and a residual offset of -2.39 mV to 2.02 mV (3 sigma) at ss_cold_rlow, where the loop gain falls to 6.1. It did not check layout, power-up, supply ripple, power away from tt, or the loop's settling under long runs of equal bits.

Review of the first cut
-----------------------

A reviewer read the built netlists, benches and results after the first landing, ran single-corner benches in a copy with added capacitors and one added corner, and reported the cases below. Each was checked against an AC deck on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The bandwidth's worst corner was not visited. With cap_cmim at bcs every neutralisation capacitor is 10 % smaller, and at ss, 1.08 V, 100 C and rsil wcs the bandwidth was 1.88 GHz against the 1.91 GHz claimed.
     - serious
     - The locked corner ss_hot now takes cap_cmim bcs, and the device data and the sweep use it. The schematic was brought to 2.01 GHz there before drawing.
     - bandwidth at ss_hot on the extracted core
   * - 25
     - The wire-load estimate put every load to ground. Coupling between the p and n lines counts twice in differential mode, about 1.9 % of bandwidth at ss_hot for each 1 fF on every stage output.
     - serious
     - The estimates carried p-n and stage 1 gate-to-drain coupling until the cascade was drawn. The extracted cascade showed 2.2 to 3.8 fF of p-n coupling on each stage output, more than the estimate (case 30). The routes between blocks keep their estimate with coupling.
     - every bench on the extracted cascade and offset loop; bandwidth_route_doubled (stretch)
   * - 26
     - The input capacitance is higher at ff and 100 C than at ff_cold, and each 1 fF between inp and inn or from a stage 1 gate to its drain adds 2.0 fF or 3.3 fF.
     - serious
     - A project row runs the input capacitance at 0 C and 100 C at every corner. The stage 1 drain lines are drawn on the far side of the gate row. The vss shield between input and drain lines was drawn, measured and removed (case 31). Stage 1 is 40 um after extraction.
     - input_capacitance_temperature on the extracted core (96.2 fF at ff and 100 C in the sign-off run); input_capacitance_input_window
   * - 27
     - The ac bench read tail margins by schematic instance name and the eye bench saved the offset loop's inner nets, so both would void once the blocks are extracted.
     - minor
     - The tail margins moved to the tails bench in signoff/schematic.toml, a configuration with no layout keys. The offset loop's layout labels fp and fn, and the eye bench reads them from the extracted netlist.
     - tail_headroom in signoff/schematic.toml; the eye bench's vfilt figures on the extracted offset loop
   * - 28
     - The committed eye plot showed an earlier cascade.
     - minor
     - doc/eye_tt.png is redrawn by ``make`` from the final design, and its caption in the README names its run.
     - ``make all``

Found in the corner and layout work
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The extracted devices carry pre_layout=0, for which the kit's model has about 30 % less gate overlap capacitance. Measured that way, the neutralisation sized on the schematic's Cgd is 1.35 of the device Cgd at cap wcs and 1.02 at cap bcs. In the extracted runs more neutralisation still raises the bandwidth, and the peaking stays at or below 0.12 dB.
     - minor
     - None. The bound is kept on the schematic's larger Cgd, because the extraction here gives no contact-to-gate coupling inside the devices that the lower overlap leaves out.
     - feedback_stability and feedback_pair_stability on the extracted core
   * - 30
     - The first drawing of the cascade cost 11 % of bandwidth at ss_hot and 11 fF of input capacitance, and missed both rows (1.73 GHz, 103.5 fF at ff_cold).
     - serious
     - Three recorded attempts, then a reworked trade between the gain at ss_cold_rlow and the bandwidth at ss_hot (Design failures, Bandwidth and input capacitance after extraction).
     - bandwidth, bandwidth_input_window, input_capacitance and gain on the extracted core
   * - 31
     - The vss shield between the stage 1 input lines and its drain lines cost 1.7 fF on inp and removed only 0.02 fF of inp to o1 coupling, because the drain lines already lie on the far side of the gate row.
     - minor
     - Shield removed.
     - input_capacitance on the extracted core
   * - 32
     - The sweep's device data took Cgd as cgdol less cdg, about 25 % low, because PSP's cdg is the drain-side term. This is part of the difference in case 17.
     - minor
     - fustap.devices takes Cgd as cgd plus cgdol, which matches an AC run.
     - tests/test_devices.py; ``make devices``
   * - 33
     - The extracted cascade has 579 device instances, one for each finger, and the eye bench at 2 ps steps took about 18 minutes of CPU a run, which put CI far past 30 minutes.
     - minor
     - The eye bench runs at 10 ps steps. On the extracted core at tt the eye height moved by 0.4 mV (780.74 mV against 781.15 mV at 2 ps) and the jitter not at all (0.0103 UI), at about six times the speed.
     - eye at tt at 2 ps, 5 ps and 10 ps, run once by hand
   * - 34
     - On the extracted core the operating point failed in the feedback bench at ss_cold and ss_cold_rlow and in one offset sample at ss_cold (gmin and source stepping failed at node iref), and ngspice fell back to a transient operating point that took more than 8 minutes of CPU.
     - minor
     - A 1 TOhm shunt on every node (``.option rshunt``) in the benches' shared source. The noise at ss_hot is unchanged to four digits (3.8047 nV/rtHz against 3.8045 nV/rtHz).
     - feedback and offset at every corner on the extracted core
   * - 35
     - The model bench's loop breaks, ngspice switches, stay open in AC whatever their control, so its transistor reference ran open-loop and its injections at the feedback gates and sense inputs read zero.
     - serious
     - Breaks of a DC inductor and two altered resistors (Design failures, Model bench).
     - model bench at tt: transistor gain 35.51 dB and noise 3.07 nV/rtHz, the ac and noise benches' figures
   * - 36
     - Stage offsets read with the offset loop open compress in the last stages of a mismatch sample, and the model's offset missed the transistors' by up to 3 mV.
     - serious
     - Offsets read with every loop closed and the loop's current measured.
     - model_offset, five samples at tt
   * - 37
     - The PRBS15 record (32767 bits) is too long for the transistors at any step that CI or a make target can afford.
     - minor
     - The model runs it with the noise bench's density added, and is compared once with the transistor PRBS7 eye at tt.
     - ``make prbs15``, doc/prbs15_eyes.rst

Crossed corners
---------------

Each block's short benches were run once, outside CI, at the crossings that the specification's ranges allow (``make crossed``, doc/crossed_corners.md). These are ss, tt and ff, each against both rsil and both cap_cmim corners, at 1.08 V and 1.32 V and at 0 C and 100 C, with the input common mode at its nominal value and at both ends of its window where a row asks for it, and the cascade and offset loop extracted. The ac, input_cap, noise, power, loop, feedback and eye benches, the offset loop's filter bench and the tails bench ran. The offset and model benches did not, because the first needs mismatch samples and the second is no block's bench. mos_sf and mos_fs were not run, because Fustap has no PMOS and their NMOS parameters lie between mos_tt and mos_ss or mos_ff in the kit's corner library. The locked corners are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 38
     - At 100 C and 1.08 V, tails sit below their saturation voltage at ff (-106 mV with rsil wcs), at tt (-29 mV) and at ss with rsil bcs (-11 mV). The level-shifted reference device is in triode (VDS 45 mV at ff), so the stage 1 tail carries up to 2.4 times its finger ratio, the power reaches 17.2 mW at ff, 100 C and 1.32 V, and the eye height 1.53 V. Every row of the specification still holds at every crossing. The gain, bandwidth, noise and eye are worst at or beside a locked corner (30.35 dB, 1.82 GHz, 3.81 nV/rtHz and 551 mV, each within 0.2 % of that corner's figure). The input capacitance reaches 97.9 fF at ff with rsil wcs, cap_cmim bcs, 100 C and 1.32 V, against 96.2 fF at ff_cold and 100 C.
     - serious
     - The main reference under a replica pair device at a tail's VDS, with the law re-balanced (case 41). Two earlier trials were not kept (Design failures, Reference device in triode at the hot crossed corners).
     - tail_headroom at every crossing and both ends of the input window, in CI (signoff/schematic.toml): least 8.7 mV (ss, rsil bcs, 100 C, 1.08 V, common mode 50 mV low)

No layout of the bias tree or the output stage exists, so their routes and the top-level wiring stay estimates.

Review of the drawn core
------------------------

After the crossed-corner work one reviewer read the built netlists, benches and results and ran single-corner benches on the extracted core (mismatch samples of the ac bench, the reference current scaled off its law, operating points over process, supply and temperature, supply ripple, supply ramps). Cases 39 to 45 are that review's. The bias tree was then rebuilt (Design failures, Margin over mismatch and the reference tolerance), which also closed case 38, and cases 51 to 54 were met while doing so. Cases 46 to 50 belong to the review of the loss-of-signal detector's plan (below). The figures in the last column are from the runs named there: rows of ``signoff run signoff/fustap.toml`` on the extracted cascade and offset loop, and rows of ``signoff run signoff/schematic.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - 20 fixed-seed mismatch samples on the extracted core take the gain to 29.99 dB at ss_cold_rlow and the bandwidth to 1.791 GHz at ss_hot. The nominal margins (0.35 dB and 18 MHz) were under 2.3 sigma.
     - serious
     - Every tail held at its finger ratio, the feedback pairs on a law of their own, the cascade re-balanced, and the main reference spread over eight tail units so that its mismatch, common to every tail, stays near 1 %.
     - gain_mismatch and bandwidth_mismatch (locked), and both again with the input common mode 50 mV low: at least 31.58 dB (ff_cold, sample 15) and 1.863 GHz (ss_cold, sample 10); 31.46 dB and 1.859 GHz with the common mode low
   * - 40
     - The rows held only at the exact reference current. At 0.97 of its law the gain fell to 29.62 dB at ss_cold_rlow and the bandwidth to 1.778 GHz at ss_hot, and the datasheet stated no tolerance.
     - serious
     - The feedback law's level set between the gain at ff_cold and the bandwidth at ss_cold with iref 5 % low. The datasheet states a tolerance of 5 %.
     - gain_reference_tolerance and bandwidth_reference_tolerance, iref at 0.95 and 1.05 of its law at both ends of the input window and at its centre, every corner: at least 30.63 dB (ff_cold) and 1.849 GHz (ss_cold), both with iref 5 % low and the common mode 50 mV low
   * - 41
     - The margins rested on the mirror error. The reference device was in triode, and the stage 1 tail ran at 0.97 to 1.35 of its finger ratio over the locked corners and up to 2.01 over the range.
     - serious
     - The main reference sits under a replica pair device whose gate is at a stage's output common mode, so it runs at a tail's VDS. A unit diode under rppd sets the gates below the pin, which keeps the replica out of triode. The feedback tails take their own reference, held at the replica tail node by a small amplifier.
     - tail_ratio_low and tail_ratio_high at every crossing, both ends of the input window (schematic): 0.903 (ss, rsil bcs, 0 C, 1.08 V, common mode 50 mV low) to 1.087 (ss, rsil bcs, cap_cmim wcs, 0 C, 1.32 V, common mode 50 mV low), including sf and fs
   * - 42
     - After a 100 ns supply ramp the supply current took 2.3 us to reach 90 %, and the eye was closed at 300 ns. The 50 kOhm rhigh on vbn drove 15 to 20 pF of tail gates.
     - serious for a lane that is powered down between bursts
     - 3 kOhm of rppd with 0.6 pF of cap_cmim on vbn and on vbf.
     - wake bench and wake_up row at the locked corners (schematic): the first 100 error-free bits begin 2.7 ns (ss_hot) to 45 ns (ff_cold) before the supply reaches 90 %, and 6.7 ns (ss_hot) to 42 ns (ff_cold) before it with the detector and the level shifters on the top level
   * - 43
     - 20 samples at ss_hot gave a least tail VDS - VDSAT of -3.0 mV.
     - minor
     - With case 41.
     - tail_headroom_mismatch, 20 samples at ss_cold_rlow with the input common mode 50 mV low, the corner and end of the window with the least headroom (schematic): least 6.8 mV (sample 18)
   * - 44
     - Supply ripple reached the differential output at up to 0.52 V/V in mismatch samples at ss_hot, and was not simulated by the project.
     - minor
     - Supply-rejection bench with mismatch samples, figures in the datasheet. No decoupling was added inside the IP.
     - psrr bench and supply_ripple (stretch row), five samples at tt and ss_hot: up to 0.25 V/V differential and 4.7 uV at the input per mV (ss_hot, sample 3), 0.97 V/V in common mode
   * - 45
     - The settled output swing was not bounded. The CML tail carried 1.0 mA at tt instead of 0.75 mA, and the eye reached 1.53 V at the crossings.
     - minor
     - With case 41. The output tail is 25 units of the reference.
     - output_swing at the locked corners (extracted) and output_swing_range at every crossing (schematic): 502 mV to 679 mV, and 498 mV to 715 mV over the range
   * - 51
     - With a follower between the pin and the reference gates and a replica whose current came from the same gate, one trial bias tree had a second state (pin at 6 V through the 1 TOhm shunt, replica off).
     - serious
     - The replica's gate is a resistive divider from vdd, which starts with the supply, and the follower was replaced by the rppd level shift.
     - bias_startup_dc (operating point from both sides) and bias_startup_ramp (100 ns and 10 us ramps) at the locked corners (schematic): every point within 5 uV of the operating point
   * - 52
     - The bias tree's own loops (the pin node through the replica, and the feedback reference's amplifier) have no stability row.
     - serious
     - 2.4 pF of cap_cmim on the pin and 1.35 pF on the amplifier's output.
     - bias_loop bench (double injection at each loop's break) and bias_loop_stability at every crossing (schematic): least 70.2 degrees (ff_cold, 0 C, 1.32 V), including sf and fs
   * - 53
     - A shared reference of four fingers carries its own mismatch into every tail at once, and that part does not average over the stages. It was about 0.4 dB of the gain's sigma.
     - minor
     - Eight reference units (seven under the replica, one in the level shift).
     - gain_mismatch
   * - 54
     - The power over the range was unbounded, with 17.2 mW at ff, 100 C and 1.32 V.
     - minor
     - With case 41.
     - power_range at every crossing (schematic): 6.9 mW to 12.2 mW (ff, rsil bcs, cap_cmim wcs, 100 C, 1.32 V) before the detector; 13.08 mW there with the detector at o5, pending

Review of the loss-of-signal plan
---------------------------------

One reviewer read the plan's sections on margin and on the loss-of-signal detector against the built amplifier and checked its numbers with schematic runs of its own. Each fix went into the plan before the detector was built. Case 55 was met while building it. The figures are from rows of ``signoff run signoff/fustap.toml`` (extracted cascade and offset loop, the detector, level shifters and logic interface as schematic) unless the last column names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 46
     - The gain to o4 at 100 MHz is only 4.0 to 5.3, so the lowest level gives about 6 mV at the tap, while the offsets left at o4 reach 8.8 mV and a 1/25 replica of the stages before the tap has 12 mV of offset sigma. los would never assert in some samples.
     - serious
     - The detector amplifies o4 and cancels its own offset with a loop of its own, and its threshold is a current across resistors on a replica rectifier, with no replica of the cascade. The 3 mVpp setting still misses over mismatch (three recorded attempts in the design failures), so the fix is only partly met.
     - los_dark and los_assert_level at every corner (met, 1.29 dB worst); los_dark_mismatch and los_assert_level_mismatch, 20 samples at ss_cold_rlow: not met at 3 mVpp (3 of 20 samples read signal with no input) and at 5 mVpp in 3 samples, pending
   * - 47
     - In power-down the offset loop's filter discharges, and on wake-up the stored offset reads at the tap as signal for up to about 1 us, so los falls on a dark input.
     - serious
     - The sense paths of both offset loops open in power-down, so both filters keep their charge, and the logic holds los and squelch for 48 refclk cycles after pd falls.
     - pd_wake at tt and ss_hot (39 ns and 51 ns to 100 error-free bits); power_down_dark at every corner (met); power_down_dark_mismatch, 20 samples at ss_cold_rlow: 4 samples read signal, pending with case 46
   * - 48
     - The 10 uA power-down current cannot be met as counted: iref keeps flowing or drives an open node, and the logic's clock draws up to 83 uA from dvdd.
     - serious
     - The host gates iref with pd, the pin is pulled to 0 V through rppd, the divider and amplifier bias of the bias tree open, and the logic's core clock is gated.
     - power_down_current at tt: 3.9 uA from vdd and the iref pin, the pin at 0 V, under 1 nA from the level shifters on dvdd (the logic's leakage not reported)
   * - 49
     - Cutting the output stage's tail leaves 28 mVpp to 42 mVpp of feedthrough at ss_hot, above the 20 mVpp squelch budget.
     - serious
     - Squelch lifts the output pair's common source to vdd, six tail units hold outn low, and cross-coupled 2.9 um cap_cmim neutralise the pair's gate-drain overlap, which alone carried 59 mVpp.
     - squelch_activity at 0.9 of each assert level and at 20 mVpp, ss_hot and ff_cold: at most 5.1 mVpp; lane_squelch at tt
   * - 50
     - Stepped transients for the levels cost about 100 core-minutes each, and a whole-circuit bench with three events of 300 ns about 35 minutes of one core.
     - serious
     - Levels from one DC sweep of a DC-equivalent input with both loops and the hysteresis held (48 to 66 CPU seconds a run); the lane bench at 40 ps steps at tt in CI; every new bench prints its CPU time. The stepped-sine check does not agree with the DC sweep (case 55).
     - cpu_s of los_levels, los_run, squelch, power_down and lane (690 CPU seconds at tt for 600 ns, with los falling, rising and falling again and no bit error); los_sine at tt, run once: 15.0 / 7.5 mVpp against 8.1 / 5.1 mVpp from the DC sweep
   * - 55
     - The detector's amplifier ahead of the rectifier falls from a gain of 7.3 at 10 MHz to 1.4 at 1 GHz, so 2.5 Gb/s data reads smaller than its DC-equivalent, and a 20 mVpp PRBS7 does not deassert the 7 and 10 mVpp settings.
     - serious
     - The detector taps o5, where the signal is 2.6 times larger, and its two stages run on low loads with a capacitor across each degeneration resistor, so the gain from the input to the rectifier holds within 3 dB up to 1.8 GHz (design failures, Detector response to data).
     - los_data_levels at tt, every setting: the comparator stays high, the 10 mVpp setting deasserting after 25.9 ns; los_sine at tt, run once: 13.4 / 6.0 mVpp, because a sine reads at its mean magnitude

