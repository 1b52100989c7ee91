Fustap datasheet
================

Fustap is an inductorless limiting amplifier for the optical receiver lanes of a many-core processor, built at transistor level on IHP SG13G2 (sg13_lv MOS, rsil and rppd resistors, cap_cmim capacitors). It takes the differential output of a transimpedance stage, tens of millivolts at 2.5 Gb/s, and drives a CML swing of about 600 mV differential into the next stage's input of 40 fF per side. It has at least 30 dB of differential gain over at least 1.8 GHz at every corner with its core drawn and extracted, without a spiral coil, so a lane leaves its neighbours free of magnetic coupling.

A loss-of-signal detector on the output of stage 5 tells the host when the lane has no signal. Its logic filters the detector, mutes the output while the lane is dark (squelch) and powers the lane down on request.

Architecture
------------

The gain comes from a cascade of seven resistively loaded NMOS differential pairs. Stage 1 is sized by the input capacitance and noise limits. From stage 2 to stage 6 each pair is about 1.2 times smaller than the one before (down-scaling), so each stage drives a lighter load. Stage 7 is 1.4 times the taper, because it drives the output stage and the offset loop's sense filter. Active-feedback pairs from the outputs of stages 3, 5 and 7 back onto the outputs of stages 2, 4 and 6 turn each two-stage section into a second-order section with a higher natural frequency, and cross-coupled neutralisation capacitors on every stage cancel most of each pair's gate-drain capacitance. An offset-cancellation loop senses the last gain stage through an rhigh and cap_cmim low-pass and steers a transconductor's current into the loads of stage 1. A CML output stage switches fully on the last stage's swing and drives the output pins.

::

             50 ohm     +---------------------------- cascade ----------------------------+
   tia_p ---/\/\--- inp |  S1 -o1- S2 -o2- S3 -o3- S4 -o4- S5 -o5- S6 -o6- S7 -o7-          |--+-- cml_output -- outp -||- 40 fF
   tia_n ---/\/\--- inn |  ^       ^  Gf   |       ^  Gf   |       ^  Gf   |                |  |                 outn -||- 40 fF
                        |  |       +--<----+       +--<----+       +--<----+                |  |
                        +--|--------------------------------------------------------------+  |
                           +--- Gm pair <--- rhigh + cap_cmim low-pass <-----------------------+   offset_loop
   iref (206 uA at tt, PTAT over rsil) --- bias_tree --- vbn --- every main tail
                                                      +-- vbf --- the feedback pairs' tails

Every tail is a multiple of one 16 um by 0.5 um finger. The reference current follows a voltage proportional to absolute temperature (PTAT) over a kit rsil resistor, so the voltage drop across each rsil load follows the rsil corner and each stage's gain holds over the resistor corners. The bias tree holds every tail at its finger ratio. Its main reference (seven units) sits under a replica of a stage's input device, whose gate is held at a stage's output common mode, so the reference runs at the VDS of a tail. The feedback pairs' tails take a line of their own (vbf), whose current is the reference current times the square of the rsil to rppd resistance ratio. Against the main tails it rises where the loads are slow and falls where they are fast (0.88 of a main finger's current at ss_hot, 0.59 at ff_cold), so the feedback pairs give bandwidth where it binds and leave gain where that binds.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 18 64

   * - Block
     - Subcircuit
     - Contents
   * - Gain cascade
     - cascade
     - seven pairs (L = 0.13 um) of 40 um at stage 1, then 50, 42, 36, 30 and 26 um, and 30 um at stage 7, rsil loads 0.5 um wide and 23.2 um to 63 um long, tails of 48, 43, 35, 30, 25, 21 and 24 fingers, three feedback pairs (27, 21 and 12 um with 9, 7 and 4 fingers on vbf), neutralisation capacitors of 1.73 um to 3.39 um sides
   * - Offset loop
     - offset_loop
     - 1 MOhm of rhigh per side with a 3.3 pF floating cap_cmim, a 32 um by 0.3 um Gm pair with 4 um of rsil degeneration and two tails of four 12 um fingers
   * - Bias tree
     - bias_tree
     - main reference of seven fingers under a replica input device, one finger under rppd that sets the gates below the pin, the feedback reference of four fingers held at a replica tail node by a small amplifier, the squared rsil to rppd law, rppd and cap_cmim filters on vbn and vbf
   * - CML output
     - cml_output
     - 28 um pair, 391 ohm rsil loads, a tail of 25 fingers, cross-coupled 2.9 um cap_cmim neutralisation, squelch devices
   * - Loss-of-signal detector
     - los_detector
     - two rppd-loaded gain stages with source capacitors on o5 and an offset loop of their own, a full-wave rectifier (source-coupled pair) against a replica fed with the threshold, a threshold bank of 1 um fingers with level and hysteresis switches, a comparator with CMOS output
   * - Level shifters
     - los_interface
     - five cross-coupled shifters from dvdd to vdd (pd, squelch, three level lines) and one from vdd to dvdd (the comparator)
   * - Sense switches
     - sense_hold
     - two pmos switches between o7 and the offset loop's sense filter, open in power-down

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, DC coupled, common mode vdd - 0.25 V within 50 mV, driven through 50 ohm per side
   * - outp, outn
     - output
     - CML output into 40 fF per side, a settled swing of 502 mV to 679 mV differential over the locked corners and 498 mV to 715 mV over the operating range
   * - iref
     - input
     - reference current into the pin, sunk by the bias tree (below); the pin sits at 0.54 V to 0.89 V
   * - vdd
     - supply
     - 1.08 V to 1.32 V
   * - vss
     - ground
     - ground and substrate
   * - los
     - output (dvdd)
     - high while the input amplitude is below the assert level
   * - los_level[1:0]
     - input (dvdd)
     - assert level 3, 5, 7 or 10 mVpp differential at the input
   * - squelch
     - input (dvdd)
     - while high and los is high, the output is held at one static differential level
   * - pd
     - input (dvdd)
     - powers the amplifier and the detector down; the host must gate iref with it
   * - refclk
     - input (dvdd)
     - 100 MHz clock of the logic, gated inside in power-down
   * - rst_n
     - input (dvdd)
     - reset of the logic, asserted asynchronously, released on refclk
   * - dvdd
     - supply
     - 1.08 V to 1.32 V, independent of vdd within that range

The analog top level (circuits/fustap.sp) carries the logic's side of the interface as pd_on, squelch_on, lvl1 to lvl3 (the level as a thermometer code) and cmp_d, all at dvdd levels. rtl/los_logic.sv joins them to the pins above.

Reference current
-----------------

iref must be 0.103 V times T / 300.15 K divided by the resistance of a kit rsil resistor 4 um wide and 285.7 um long, where T is the die temperature in kelvin. That is 206 uA at tt and 27 C. The resistor must be rsil, on the same die, so that the current tracks the loads over the rsil corners. A host builds it from a PTAT voltage, for example a bandgap core's difference of two base-emitter voltages scaled to 103 mV at 27 C, forced across the resistor by an amplifier, and copies the resistor's current into the pin. At nominal matching every binding row holds with iref anywhere within 5 % of its law (gain_reference_tolerance and bandwidth_reference_tolerance). The rows over mismatch are run at the law's current, and the margins of the two add: with mismatch as well, iref 5 % low takes the bandwidth at ss_cold and the gain at ff_cold under their limits in some samples. The testbenches build the current from a behavioural voltage, a kit rsil resistor and a current-controlled source outside the IP.

The pin sinks the current at 0.54 V to 0.89 V over the operating range, so the host's source must stay in saturation with as little as 0.19 V across it (ss, rsil bcs, 0 C, 1.08 V). The bias tree holds each tail at 0.90 to 1.09 of its finger ratio over process, 1.08 V to 1.32 V, 0 C to 100 C and the input window (tails bench, schematic).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 V to 1.32 V
   * - Logic supply dvdd
     - 1.08 V to 1.32 V, within 0.24 V of vdd either way
   * - refclk
     - 100 MHz
   * - Temperature
     - 0 C to 100 C
   * - Input common mode
     - vdd - 0.30 V to vdd - 0.20 V
   * - Source
     - 50 ohm per side, 25 ps edges
   * - Load
     - 40 fF per side, plus the estimated route to it
   * - Data
     - NRZ at 2.5 Gb/s, 20 mVpp differential

The corners are tt (tt, 1.2 V, 27 C), ss_hot (ss, 1.08 V, 100 C, rsil wcs, cap_cmim bcs), ss_cold (ss, 1.08 V, 0 C, rsil wcs, cap_cmim wcs), ss_cold_rlow (ss, 1.08 V, 0 C, rsil bcs, cap_cmim wcs) and ff_cold (ff, 1.32 V, 0 C, rsil bcs, cap_cmim bcs). The bandwidth is lowest at ss_cold and the gain at ff_cold.

Results
-------

.. include:: results.rst

The rows are from the sign-off run ``signoff run signoff/fustap.toml``, which CI makes on every landing. Transistor rows simulate the extracted cascade and offset loop (capacitance-only extraction of the drawn blocks) with the bias tree, the output stage and the routes between blocks as schematic and estimates. Model rows come from fustap.model with the parameters that the model bench fits to block runs of the same netlists at the same corner.

The mismatch rows run the ac bench in 20 fixed-seed samples at every corner, and every sample must hold. The least gain of the 100 samples is 31.58 dB (ff_cold, sample 15) and the least bandwidth 1.863 GHz (ss_cold, sample 10). With the input common mode 50 mV low as well they are 31.46 dB and 1.859 GHz. With iref at 0.95 and 1.05 of its law, at both ends of the input window and at its centre, the gain is at least 30.63 dB (ff_cold) and the bandwidth at least 1.849 GHz (ss_cold), both with iref 5 % low and the common mode 50 mV low.

Gain, bandwidth, input capacitance, noise and eye height are also run with the input common mode 50 mV above and below its nominal value. There the worst figures are 31.96 dB (ff_cold), 1.909 GHz (ss_cold), 3.87 nV/rtHz (ss_hot) and 507 mV (ss_cold_rlow), each with the common mode 50 mV low, and 89.6 fF (ff_cold) with it 50 mV high. The input capacitance at 0 C and 100 C at every corner reaches 89.0 fF (ff_cold at 100 C). The offset of 50 samples at every corner reaches -1.23 mV to 1.27 mV (3 sigma). Five mismatch samples at ss_hot and ss_cold_rlow give an eye height of at least 503 mV and jitter of at most 0.065 UI. With every route load between blocks doubled, the bandwidth is at least 1.840 GHz at ss_cold (a stretch row).

A second configuration, signoff/schematic.toml, runs the short benches on the schematic at every crossing of the operating range in CI: ss, tt, ff, sf and fs, each against both rsil and both cap_cmim corners, at 1.08 V and 1.32 V and at 0 C and 100 C, with the input common mode at both ends of its window and at its centre for the tails. Every tail holds at least 8.7 mV above its saturation voltage and 6.8 mV in 20 samples at the corner with the least headroom. The supply power ran from 6.9 mW to 12.2 mW (ff, rsil bcs, 100 C, 1.32 V) before the detector joined, and runs from 7.3 mW to 13.08 mW with the detector at o5, over the 13 mW of power_range at that crossing (pending) and the settled output swing from 498 mV to 715 mV. The bias tree's two loops keep at least 70 degrees of phase margin (double injection at each loop's break). The bias settles to the same point within 5 uV after supply ramps of 100 ns and 10 us from 0 V and after supply sweeps from below and above. After a 100 ns supply ramp with iref following the supply and 20 mVpp PRBS7 at the input, the first run of 100 error-free bits began 2.7 ns (ss_hot) to 45 ns (ff_cold) before the supply reached 90 % on the design before the detector, and 6.7 ns (ss_hot) to 42 ns (ff_cold) before it with the detector (signoff sim of the wake bench at the locked corners, schematic). The wake-up from pd is in the next section.

Supply ripple reaches the output at up to 0.97 V/V in common mode. Mismatch unbalances the two sides, and five samples at tt and at ss_hot carry it to the differential output at up to 0.25 V/V, which is 4.7 uV at the input per mV of ripple between 10 kHz and 1 GHz (psrr bench, supply_ripple, a stretch row). No decoupling is part of the IP.

``make crossed`` runs the long benches once, outside CI, at the same crossings with the cascade and offset loop extracted, and doc/crossed_corners.md holds signoff's tables from its last run. That run was made on the previous bias tree and was not repeated for this one (below, What was not checked).

.. figure:: ac_corners.png

   Differential gain over the five corners, transistors with the cascade and offset loop extracted (``make model``, the model bench's transistor AC).

.. figure:: eye_tt.png

   PRBS7 eye at tt, 20 mVpp at 2.5 Gb/s, transistors with the cascade and offset loop extracted (``make eye``).

Loss-of-signal detector, squelch and power-down
-----------------------------------------------

The detector senses stage 5's output (o5), 12.1 times the input at tt, through a 6 um pair and a 1 fF route estimate per side. Two gain stages with rppd loads of 3.2 kOhm and 3.6 kOhm (a gain of 2.8 at tt) bring the signal to the rectifier. A capacitor across each stage's degeneration resistor puts a zero near 400 MHz, which lifts the gain by 2 dB near 1 GHz and holds the gain from the input to the rectifier within 3 dB up to 1.9 GHz, so data reaches the rectifier close to its DC-equivalent size. A loop of their own (2 MOhm of rhigh per side, 6.5 pF across, a gain stage and an injector pair on the first stage's loads) nulls their offset and the offset left at o5. The rectifier is a source-coupled pair whose common source follows the larger input. A replica pair carries the threshold, a current from a bank of identical 1 um fingers across four resistors from the amplifier's common mode, so the replica sees the main pair's common mode. The level select switches 12, 20, 28 or 40 quanta of the bank (3, 5, 7 and 10 mVpp), and while the comparator reads loss 7, 5, 5 or 7 more, about 4 dB, which sets the deassert level. A pmos-input comparator with a CMOS output compares the two common sources, and los_interface carries its output to dvdd.

The assert and deassert levels come from a DC sweep of a DC-equivalent differential input, with the offset loop and the detector's own loop held at their no-input operating point through fustap_core's sense ports and the hysteresis held through the dloss and dhys ports (los_levels bench). Each trip is the mean of the two input signs and is resolved to about 0.3 dB.

.. list-table:: Levels from the DC-equivalent sweep (los_levels), mVpp at the input
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Setting
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_rlow
     - ff_cold
   * - 3 mVpp, assert / deassert
     - 2.72 / 4.61
     - 2.59 / 4.39
     - 2.59 / 4.16
     - 2.59 / 4.16
     - 2.81 / 4.84
   * - 10 mVpp, assert / deassert
     - 9.38 / 14.6
     - 9.38 / 13.9
     - 8.63 / 12.4
     - 8.63 / 13.1
     - 10.1 / 16.1

At the five corners the assert level lies within 1.29 dB of its setting and the hysteresis between 3.1 dB and 4.7 dB, and with iref at 0.95 and 1.05 of its law (ss_hot, ss_cold_rlow) within 2.08 dB. With no input the comparator reads loss at every setting and both hysteresis states. The model predicts the assert levels from the detector's own block run (its trip at the tap) and the model's gain to o5, within 7.6 % of the transistors at tt, ss_hot and ss_cold_rlow (model_assert_level).

Over 20 mismatch samples at ss_cold_rlow the 3 mVpp setting misses. Its assert level spreads from 1.0 mVpp to 3.8 mVpp, and in 3 of 20 samples the comparator reads signal with no input at the assert threshold, so los would not assert. The 5 mVpp setting asserts 3.3 dB to 7.7 dB low in 3 samples, and the 7 and 10 mVpp settings hold within 3 dB in every sample (signoff sim of los_levels with the o5 tap, schematic). The rows stand in signoff/pending (design failures, Lowest detector level over mismatch).

The rectifier reads the mean magnitude of its input, so the DC-equivalent levels hold for data whose edges are short against a bit. The gain from the input to the rectifier stays within 3 dB up to 1.9 GHz at tt (los_ac bench), and 20 mVpp PRBS7 at 2.5 Gb/s reaches the rectifier with a mean magnitude of 0.87 of its DC equivalent at ff_cold, the corner with the highest deassert levels. With a run of 72 equal digits in the pattern it deasserts the 3, 5, 7 and 10 mVpp settings after 8.0, 9.9, 12.8 and 20.8 ns at tt and keeps the comparator high through the run (los_run bench). The 10 mVpp setting does the same at the other four corners, within 27 ns. A sine spends more of its period near zero, so it reads low. A stepped 100 MHz sine at the 5 mVpp setting deasserts at 13.4 mVpp and asserts at 6.0 mVpp at tt (``make los_sine``, run once), against 7.7 mVpp and 5.1 mVpp from the DC sweep. Its mean magnitude is 2/pi of its peak, 3.9 dB, and the 1 dB steps of the sine add the rest.

Squelch lifts the common source of the output pair to vdd through a 16 um pmos, so the pair is off whatever o7 does, and six tail units hold outn low, about 54 mV to 75 mV of static differential level. Cross-coupled 2.9 um cap_cmim capacitors cancel the pair's gate-drain overlap, which would otherwise carry o7 into the muted output (59 mVpp at ss_hot). With 0.9 of each assert level and the top of the hysteresis band (20 mVpp) at the input, the muted output moves by 5.1 mVpp at ss_hot and 0.31 mVpp at ff_cold (squelch bench, which runs at those two corners only), and by up to 16.2 mVpp at ss_cold in the whole-lane run at the five corners on the extracted core (``make lane_corners``, Logic, below).

In power-down the bias tree pulls vg, vbn, vgf and vbf to vss, opens its divider and its amplifier's bias, and the host gates iref, which leaves the pin at 0 V through the rppd of the level shift. The sense switches of both offset loops open, so their filters keep the offsets they held. The current from vdd and the iref pin is 4.0 uA at tt (5.2 uA at ff_cold), and the level shifters draw under 1 nA from dvdd; the logic's dvdd leakage is not reported by the flow. At the analog top level with squelch_on held low, the first 100 error-free bits of 20 mVpp PRBS7 start 39 ns after pd falls at tt and 51 ns at ss_hot (pd_wake bench). Through the logic the output stays muted longer: squelch_on stays high for the 48-cycle hold after pd falls (HOLD_PD, 480 ns at 100 MHz, after the wake synchroniser), whatever squelch is, so the output pins carry the static muted level, not data, for that time. On a dark input the comparator stays low from 480 ns to 1 us after pd falls at every corner, but not in 4 of 20 mismatch samples at ss_cold_rlow (pending, with the 3 mVpp setting).

Logic
~~~~~

rtl/los_logic.sv is 29 flip-flops and one clock gate.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Function
     - Behaviour
   * - Synchronisers
     - cmp, squelch and los_level through two flip-flops each; a level change takes effect once two samples agree
   * - Filters
     - los rises after 8 consecutive samples of cmp low and falls after 4 high (ASSERT_COUNT, DEASSERT_COUNT)
   * - Hold
     - los high and squelch_on on for 8 refclk cycles after reset and 48 after pd falls (HOLD_RESET, HOLD_PD), the filters cleared
   * - Squelch
     - squelch_on is the hold, or squelch and los
   * - Power-down
     - pd_on follows pd without the clock; in power-down los and squelch_on are high, level is 000 and the core clock is gated
   * - Reset
     - rst_n low sets los and squelch_on high and level to 000 at once; release is synchronised to refclk

A self-checking Icarus testbench (benches/logic) runs the RTL against a reference model with random and directed stimulus and counts 0 failures in 25,142 checks, and a reset test counts 0 unknown outputs. flow/run.sh takes the logic through OpenROAD-flow-scripts on ihp-sg13g2 (slow and fast Liberty corners, 100 MHz, fixed seed): 131 cells in 2,520 um2 on a 142 um by 146 um die, routed with no DRC violation, worst setup slack 1.58 ns (slow) and worst hold slack 0.09 ns (fast) with a 5 % derate. The routed netlist passes the same testbench. OpenSTA's power estimate at 100 MHz with its default activity is 0.14 mW (slow) to 0.22 mW (fast Liberty corner), above the 0.1 mW that the plan budgets.

The lane bench runs the amplifier, the detector and the logic together through d_cosim (Icarus) on the extracted core: after reset, 20 mVpp PRBS7, then no input, then the pattern again, with squelch high and the 5 mVpp setting. CI runs it at tt, and ``make lane_corners`` at the five locked corners into doc/lane_corners.md. In that run los fell 99 ns after the first burst began at every corner (inside the reset hold), rose 139 ns to 159 ns (ss_hot) after the input stopped and fell 65 ns after it began again. The muted output moved by 5.8 mVpp (ff_cold) to 16.2 mVpp (ss_cold), and the 405 to 407 bits checked outside the loss had no error. Each corner took 1,144 to 1,267 CPU seconds with the machine's eight cores shared by 15 runs, and 690 CPU seconds at tt in a CI run of the o4 tap.

Behavioural model
-----------------

fustap/model.py describes Fustap in its own equations. Every voltage is differential and every node has the impedance of one side, 1 / (g + sC). Stage k has the gain gm_k / (g_k + sC_k). A feedback pair of transconductance gm_f around stages k and k + 1 has the loop gain T = gm_f gm_(k+1) / ((g_k + sC_k)(g_(k+1) + sC_(k+1))), and the section's gain is the product of the two stage gains over 1 + T. The offset loop's gain is L = G_m / (g_1 + sC_1) times the gain from stage 1's node to stage 7's node times the sense filter 1 / (1 + s / w_f), and the cascade's gain is divided by 1 + L. The source's 50 ohm per side into the input capacitance gives one more pole, and the output stage is a stage into its 40 fF and route. Noise is the sum of each node's own noise current through its transimpedance to the output, referred back through the gain. The residual offset is each stage's offset referred to the input, divided by 1 + L at DC. For waveforms each pair's current is limited by a tanh to its fully switched value.

The model bench (``python3 -m fustap.model_bench``, bench model in signoff/fustap.toml) simulates the four blocks joined as in the top level at the corner under test, through the same header and netlist as every other bench. benches/model_ac.sp opens the feedback pairs and the offset loop for AC with a 1 MH inductor that keeps them closed at DC, then measures each node's impedance by current injection, each stage's gain from the source, each feedback pair's and the offset Gm's transconductance by driving their gates, and each node's own noise at 1 GHz with the node before it shorted. benches/model_dc.sp measures each stage's and feedback pair's fully switched current with 0.4 V of drive, and the stage offsets from the closed-loop DC state with the offset loop's current measured. The bench writes the parameters to model_parameters.json in its run folder, then prints the model's figures beside the transistor figures of the same run (the whole amplifier's AC, .noise and DC offset with every loop closed).

In the sign-off run the model's bandwidth is within 3.7 % of the transistors' at every corner (model_agreement, worst at ff_cold), its gain within 0.013 dB, its noise within 1.6 % and its lower cutoff within 0.8 %. The model reads the bandwidth low at every corner. It holds each node's capacitance at its 1 GHz value, and in the same run's block records at tt the nodes' capacitance, read as Im(1/Z)/w, still falls by 2 % to 8 % between 1 GHz and 2 GHz (most at the output node), which the model leaves out. Over five mismatch samples at tt (model_offset) the model's residual offset spans -0.54 mV to 0.86 mV (3 sigma), from the same closed-loop DC state as the transistors' of the same samples.

.. figure:: model_transistors.png

   Gain near the band edge at every corner, transistors (solid, extracted core) and model (dashed), from ``make model``.

PRBS15 at 2.5 Gb/s is 13 us of data, too long for the transistor-level eye, so the model runs it (``make prbs15``). The source is 20 mVpp with 25 ps edges, and the transistor noise of the noise bench at the same corner is added at the input as seeded Gaussian noise, its 1 GHz density taken as flat. The datasheet's error rate is 1e-12. doc/prbs15_eyes.rst holds the eye height, jitter, bit errors and vertical opening at that rate at every corner, and the comparison with the transistor PRBS7 eye at tt.

Every corner is free of bit errors with and without the noise. The eye height runs from 482 mV (ss_cold_rlow) to 640 mV (ss_hot), the jitter reaches 0.053 UI (ss_hot), and the least vertical opening at 1e-12 is 479 mV at ss_cold_rlow, where the eye is smallest. The output noise is at most 0.46 mV rms (ss_hot). On the PRBS7 source of the eye bench at tt the model gives 541 mV and 0.006 UI against the transistors' 572 mV and 0.017 UI, 31 mV less eye height. The model limits each pair with a tanh, which approaches the switched current more slowly than a square-law pair (where such a pair has switched fully, at about 1.4 I/gm, the tanh gives 0.89 of the current). That is the likely cause of the lower eye, but no run isolated it.

.. figure:: prbs15_eye.png

   PRBS15 eye from the model at the corner with the least opening, noise added (``make prbs15``).

Sizing
------

N and h come from ``python3 -m fustap.sweep``, a sweep of the cascade gain equation fed with gm and capacitance per micron of sg13_lv NMOS measured in ngspice at every corner (``make devices``). It judges bandwidth at ss_hot, gain at ss_cold_rlow and ss_hot, noise at ss_hot and every tail's headroom, with the reference's PTAT law and the feedback tails' own law. The netlist departs from the sweep's chosen point (15 uA/um, Vdrop 0.26 V and T = 1.2 where the sweep takes 14 uA/um, 0.22 V and T = 0.8), and the README compares the two.

.. figure:: sweep_nh.png

   Gain-bandwidth over the number of stages N and the taper h, from the sweep model (``make sweep``).

Layout
------

The cascade and the offset loop are drawn by Magic scripts on the kit's device generators (layout/cascade.tcl and layout/offset_loop.tcl, built by ``make gds``). Each is checked by KLayout DRC and netgen LVS and extracted with capacitance only by the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Block
     - Area
     - Matching
   * - cascade
     - 24,070 um2 (236.0 um by 102.0 um)
     - stage 1 pair in common centroid with dummies, other pairs interdigitated, loads of a stage side by side, every tail in one row with dummies, the feedback pairs' tails on their own vbf line, neutralisation capacitors mirrored about each stage's axis
   * - offset_loop
     - 5,141 um2 (74.5 um by 69.0 um)
     - rhigh strips of the two sides interleaved, Gm pair in common centroid with dummies, substrate ties beside the dummies and under the tails, the floating cap_cmim between the two sides
   * - bias_tree, cml_output
     - not drawn
     - schematic with estimated wire loads

.. figure:: cascade_layout.png

   Cascade layout (``make pictures``).

.. figure:: offset_loop_layout.png

   Offset loop layout (``make pictures``).

What was not checked
--------------------

- The bias tree, the output stage and the routes between blocks are not drawn. Their wiring is an estimate, and the bandwidth stays above 1.8 GHz with every route estimate doubled, with 2 % to spare at ss_cold.
- The extraction is capacitance only. Wire resistance, substrate coupling and inductance are not simulated.
- The crossings run in CI on the schematic only (signoff/schematic.toml). ``make crossed``, which runs the long benches with the core extracted, was not repeated for this bias tree, so doc/crossed_corners.md still holds the previous design's figures. The offset, the model and mismatch of the ac bench were not run at the crossings, nor mos_sf and mos_fs, whose NMOS parameters lie between tt and the ss or ff corner (the only PMOS devices are in the bias tree).
- The supply-rejection figures are small-signal. Supply steps, a neighbour's supply noise and supply noise in the eye were not simulated, and no ESD or pad structure is part of the IP.
- The transistor eye uses PRBS7 only. PRBS15 runs through the model alone, with the noise taken as flat at its 1 GHz density, and random jitter from noise is not reported.
- Inputs above 20 mVpp, overload recovery and the lower cutoff's effect on long runs of equal bits were not simulated on transistors.
- Mismatch is run with 20 samples for the gain and bandwidth at every corner, 50 for the offset at every corner, five for the eye at ss_hot and ss_cold_rlow, five for supply rejection at tt and ss_hot, 20 for the tails' headroom at ss_cold_rlow, and five through the model bench at tt. The noise rows come from .noise, and the devices are silent in transient.
- Coupling between neighbouring lanes is not part of this IP yet.
- The detector, the level shifters, the sense switches and the squelch devices are schematic with estimated loads, and the logic's analog side runs through zero-delay bridges. The lane bench runs at tt in CI, and at the other corners only through ``make lane_corners``.
- The detector's noise at the threshold, its levels over the crossings, and the logic's leakage from dvdd were not simulated.
- The model's PRBS15 eyes (doc/prbs15_eyes.rst and prbs15_eye.png) are from the model of the amplifier before the detector moved to o5. ``make prbs15`` with the o5 tap stopped because the model's fastest node time constant (23 ps) now asks for a step under the fixed 12.5 ps, and the eyes were not redrawn. The AC plots and the PRBS7 eye at tt are from runs with the o5 tap (``make model`` and ``make eye``).
