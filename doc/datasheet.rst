Fustap datasheet
================

Fustap is an inductorless limiting amplifier for the optical receiver lanes of a many-core processor, built at transistor level on IHP SG13G2 (sg13_lv MOS, rsil and rppd resistors, cap_cmim capacitors). It takes the differential output of a transimpedance stage, tens of millivolts at 2.5 Gb/s, and drives a CML swing of about 600 mV differential into the next stage's input of 40 fF per side. It has at least 30 dB of differential gain over at least 1.8 GHz at every corner with its core drawn and extracted, without a spiral coil, so a lane leaves its neighbours free of magnetic coupling.

Fustap is analog only. It contains no logic, so it has no logic testbench, no OpenROAD flow and no logic fault.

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
     - 28 um pair, 391 ohm rsil loads, a tail of 25 fingers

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

Reference current
-----------------

iref must be 0.103 V times T / 300.15 K divided by the resistance of a kit rsil resistor 4 um wide and 285.7 um long, where T is the die temperature in kelvin. That is 206 uA at tt and 27 C. The resistor must be rsil, on the same die, so that the current tracks the loads over the rsil corners. A host builds it from a PTAT voltage, for example a bandgap core's difference of two base-emitter voltages scaled to 103 mV at 27 C, forced across the resistor by an amplifier, and copies the resistor's current into the pin. Every binding row, and the rows over mismatch, holds with iref anywhere within 5 % of its law (gain_reference_tolerance and bandwidth_reference_tolerance). The testbenches build the current from a behavioural voltage, a kit rsil resistor and a current-controlled source outside the IP.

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

A second configuration, signoff/schematic.toml, runs the short benches on the schematic at every crossing of the operating range in CI: ss, tt, ff, sf and fs, each against both rsil and both cap_cmim corners, at 1.08 V and 1.32 V and at 0 C and 100 C, with the input common mode at both ends of its window and at its centre for the tails. Every tail holds at least 8.7 mV above its saturation voltage and 6.8 mV in 20 samples at the corner with the least headroom. The supply power runs from 6.9 mW to 12.2 mW (ff, rsil bcs, 100 C, 1.32 V) and the settled output swing from 498 mV to 715 mV. The bias tree's two loops keep at least 70 degrees of phase margin (double injection at each loop's break). The bias settles to the same point within 5 uV after supply ramps of 100 ns and 10 us from 0 V and after supply sweeps from below and above. After a 100 ns supply ramp with iref following the supply and 20 mVpp PRBS7 at the input, the first run of 100 error-free bits begins 2.7 ns (ss_hot) to 45 ns (ff_cold) before the supply reaches 90 %, at every corner.

Supply ripple reaches the output at up to 0.97 V/V in common mode. Mismatch unbalances the two sides, and five samples at tt and at ss_hot carry it to the differential output at up to 0.25 V/V, which is 4.7 uV at the input per mV of ripple between 10 kHz and 1 GHz (psrr bench, supply_ripple, a stretch row). No decoupling is part of the IP.

``make crossed`` runs the long benches once, outside CI, at the same crossings with the cascade and offset loop extracted, and doc/crossed_corners.md holds signoff's tables from its last run. That run was made on the previous bias tree and was not repeated for this one (below, What was not checked).

.. figure:: ac_corners.png

   Differential gain over the five corners, transistors with the cascade and offset loop extracted (``make model``, the model bench's transistor AC).

.. figure:: eye_tt.png

   PRBS7 eye at tt, 20 mVpp at 2.5 Gb/s, transistors with the cascade and offset loop extracted (``make eye``).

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
     - rhigh strips of the two sides interleaved, Gm pair in common centroid with dummies, the floating cap_cmim between the two sides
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
- A loss-of-signal detector and coupling between neighbouring lanes are not part of this IP yet.
