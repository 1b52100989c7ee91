Fustap datasheet
================

Fustap is an inductorless limiting amplifier for the optical receiver lanes of a many-core processor, built at transistor level on IHP SG13G2 (sg13_lv NMOS, rsil loads, cap_cmim capacitors). It takes the differential output of a transimpedance stage, tens of millivolts at 2.5 Gb/s, and drives a CML swing of about 600 mV differential into the next stage's input of 40 fF per side. It has at least 30 dB of differential gain over at least 1.8 GHz at every corner with its core drawn and extracted, without a spiral coil, so a lane leaves its neighbours free of magnetic coupling.

Fustap is analog only. It contains no logic, so it has no logic testbench, no OpenROAD flow and no logic fault.

Architecture
------------

The gain comes from a cascade of seven resistively loaded NMOS differential pairs. Stage 1 is sized by the input capacitance and noise limits. From stage 2 on, each pair is 1.2 times smaller than the one before (down-scaling), so each stage drives a lighter load. Active-feedback pairs from the outputs of stages 3, 5 and 7 back onto the outputs of stages 2, 4 and 6 turn each two-stage section into a second-order section with a higher natural frequency, and cross-coupled neutralisation capacitors on every stage cancel most of each pair's gate-drain capacitance. An offset-cancellation loop senses the last gain stage through an rhigh and cap_cmim low-pass and steers a transconductor's current into the loads of stage 1. A CML output stage switches fully on the last stage's swing and drives the output pins.

::

             50 ohm     +---------------------------- cascade ----------------------------+
   tia_p ---/\/\--- inp |  S1 -o1- S2 -o2- S3 -o3- S4 -o4- S5 -o5- S6 -o6- S7 -o7-          |--+-- cml_output -- outp -||- 40 fF
   tia_n ---/\/\--- inn |  ^       ^  Gf   |       ^  Gf   |       ^  Gf   |                |  |                 outn -||- 40 fF
                        |  |       +--<----+       +--<----+       +--<----+                |  |
                        +--|--------------------------------------------------------------+  |
                           +--- Gm pair <--- rhigh + cap_cmim low-pass <-----------------------+   offset_loop
   iref (100 uA at tt, T^0.4 over rsil) --- bias_tree --- vbn --- every tail

Every tail is a multiple of one 12 um by 0.5 um finger mirrored from the reference current. The reference current follows a voltage proportional to T^0.4 over a kit rsil resistor, so the voltage drop across each rsil load follows the rsil corner and each stage's gain holds over the resistor corners. A level shift in the bias tree lowers the reference device's drain voltage below the tails', so the tails carry more than their finger ratio where the bandwidth binds (1.20 at ss_hot) and close to it where the gain binds (0.97 at ss_cold_rlow).

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 18 64

   * - Block
     - Subcircuit
     - Contents
   * - Gain cascade
     - cascade
     - seven pairs (40 um at stage 1 down to 16 um at stage 7, L = 0.13 um), rsil loads of 357 ohm to 1.22 kOhm, tails of 44 to 17 fingers of 25 uA, three feedback pairs (9, 7 and 4 fingers), neutralisation capacitors of 1.5 um to 3.0 um sides
   * - Offset loop
     - offset_loop
     - 1 MOhm of rhigh per side with a 3.3 pF floating cap_cmim (pole near 20 kHz), a 32 um by 0.3 um Gm pair with 4 um of rsil degeneration and two 100 uA tails
   * - Bias tree
     - bias_tree
     - reference device of four tail fingers under a 140 um rsil level shift, rhigh and cap_cmim filter on vbn
   * - CML output
     - cml_output
     - 24 um pair, 391 ohm rsil loads, a 0.75 mA tail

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
     - CML output into 40 fF per side, an eye height of 551 mV to 858 mV differential over the locked corners and up to 1.53 V over the crossed corners
   * - iref
     - input
     - reference current into the pin, sunk by the bias tree (below)
   * - vdd
     - supply
     - 1.08 V to 1.32 V
   * - vss
     - ground
     - ground and substrate

Reference current
-----------------

iref must be 0.1 V times (T / 300.15 K)^0.4 divided by the resistance of a kit rsil resistor 2 um wide and 285.7 um long, where T is the die temperature in kelvin. That is 100 uA at tt and 27 C. The resistor must be rsil so that it tracks the loads over the rsil corners. The testbenches build this current from a behavioural voltage, a kit rsil resistor and a current-controlled source outside the IP. A law proportional to T (PTAT) keeps more current at ss_hot but puts tails out of saturation there, and a fixed voltage over rsil cuts the ss_hot current to 0.72 of its tt value, which costs noise and bandwidth.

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

The corners are tt (tt, 1.2 V, 27 C), ss_hot (ss, 1.08 V, 100 C, rsil wcs, cap_cmim bcs), ss_cold (ss, 1.08 V, 0 C, rsil wcs, cap_cmim wcs), ss_cold_rlow (ss, 1.08 V, 0 C, rsil bcs, cap_cmim wcs) and ff_cold (ff, 1.32 V, 0 C, rsil bcs, cap_cmim bcs). The bandwidth is lowest at ss_hot and the gain at ss_cold_rlow.

Results
-------

.. include:: results.rst

The rows are from the sign-off run ``signoff run signoff/fustap.toml``, which CI makes on every landing. Transistor rows simulate the extracted cascade and offset loop (capacitance-only extraction of the drawn blocks) with the bias tree, the output stage and the routes between blocks as schematic and estimates. Model rows come from fustap.model with the parameters that the model bench fits to block runs of the same netlists at the same corner.

Gain, bandwidth, input capacitance, noise and eye height are also run with the input common mode 50 mV above and below its nominal value. There, on the extracted core, the worst figures are 30.2 dB and 544 mV (ss_cold_rlow), 1.81 GHz and 3.88 nV/rtHz (ss_hot), each with the common mode 50 mV low, and 93.4 fF (ff_cold) with it 50 mV high. The input capacitance at 0 C and 100 C at every corner reaches 96.2 fF (ff_cold at 100 C). The offset of 50 samples at every corner reaches -1.39 mV to 1.61 mV (3 sigma, ss_cold_rlow). Five mismatch samples at ss_hot and ss_cold_rlow give an eye height of at least 533 mV and jitter of at most 0.061 UI. With every route load between blocks doubled, the bandwidth at ss_hot falls to 1.70 GHz (a stretch row, missed), so the top-level routes must stay near their estimate.

``make crossed`` ran every block's short benches once, outside CI, at the crossings that the ranges allow: ss, tt and ff each against both rsil and both cap_cmim corners, at 1.08 V and 1.32 V and at 0 C and 100 C (52 points, three times as many where a row also takes the ends of the input window), with the cascade and offset loop extracted. doc/crossed_corners.md holds signoff's tables from that run. Every row of the specification held at every crossing. The gain, bandwidth, noise and eye height are worst at or beside a locked corner (30.35 dB, 1.82 GHz, 3.81 nV/rtHz and 551 mV), and the input capacitance reaches 97.9 fF at ff with rsil wcs, cap_cmim bcs, 100 C and 1.32 V. The currents do not hold their share of the tt current there. At 100 C and 1.08 V every tail but those of stage 1 and the offset Gm sits below its saturation voltage at tt (down to -29 mV) and at ff (down to -106 mV), because the reference device is in triode and the stage 1 tail carries up to 2.4 times its finger ratio. The supply power then reaches 12.4 mW at tt, 100 C and 1.32 V and 17.2 mW at ff, and the eye height spans 551 mV to 1.53 V over the crossings. The case stands on the pending list (crossed_tail_headroom). The offset and model benches were not run at the crossings, nor mos_sf and mos_fs: Fustap has no PMOS, and their NMOS parameters lie between tt and the ss or ff corner.

.. figure:: ac_corners.png

   Differential gain over the five corners, transistors with the cascade and offset loop extracted (``make model``, the model bench's transistor AC).

.. figure:: eye_tt.png

   PRBS7 eye at tt, 20 mVpp at 2.5 Gb/s, transistors with the cascade and offset loop extracted (``make eye``).

Behavioural model
-----------------

fustap/model.py describes Fustap in its own equations. Every voltage is differential and every node has the impedance of one side, 1 / (g + sC). Stage k has the gain gm_k / (g_k + sC_k). A feedback pair of transconductance gm_f around stages k and k + 1 has the loop gain T = gm_f gm_(k+1) / ((g_k + sC_k)(g_(k+1) + sC_(k+1))), and the section's gain is the product of the two stage gains over 1 + T. The offset loop's gain is L = G_m / (g_1 + sC_1) times the gain from stage 1's node to stage 7's node times the sense filter 1 / (1 + s / w_f), and the cascade's gain is divided by 1 + L. The source's 50 ohm per side into the input capacitance gives one more pole, and the output stage is a stage into its 40 fF and route. Noise is the sum of each node's own noise current through its transimpedance to the output, referred back through the gain. The residual offset is each stage's offset referred to the input, divided by 1 + L at DC. For waveforms each pair's current is limited by a tanh to its fully switched value.

The model bench (``python3 -m fustap.model_bench``, bench model in signoff/fustap.toml) simulates the four blocks joined as in the top level at the corner under test, through the same header and netlist as every other bench. benches/model_ac.sp opens the feedback pairs and the offset loop for AC with a 1 MH inductor that keeps them closed at DC, then measures each node's impedance by current injection, each stage's gain from the source, each feedback pair's and the offset Gm's transconductance by driving their gates, and each node's own noise at 1 GHz with the node before it shorted. benches/model_dc.sp measures each stage's and feedback pair's fully switched current with 0.4 V of drive, and the stage offsets from the closed-loop DC state with the offset loop's current measured. The bench writes the parameters to model_parameters.json in its run folder, then prints the model's figures beside the transistor figures of the same run (the whole amplifier's AC, .noise and DC offset with every loop closed).

In the sign-off run the model's bandwidth is within 3.6 % of the transistors' at every corner (model_agreement, worst at ff_cold), its gain within 0.02 dB, its noise within 1.1 % and its lower cutoff within 1.4 %. The model reads the bandwidth low at every corner. It holds each node's capacitance at its 1 GHz value, and in the block runs at tt the nodes' capacitance still falls by 1 % to 12 % between 1 GHz and 2 GHz (most at the output node), which the model leaves out. Over five mismatch samples at tt (model_offset) the model's residual offset follows the transistors' of the same samples to within 2 uV, because both come from the same closed-loop DC state, and spans -1.36 mV to 1.52 mV (3 sigma).

.. figure:: model_transistors.png

   Gain near the band edge at every corner, transistors (solid, extracted core) and model (dashed), from ``make model``.

PRBS15 at 2.5 Gb/s is 13 us of data, too long for the transistor-level eye, so the model runs it (``make prbs15``). The source is 20 mVpp with 25 ps edges, and the transistor noise of the noise bench at the same corner is added at the input as seeded Gaussian noise, its 1 GHz density taken as flat. The datasheet's error rate is 1e-12. doc/prbs15_eyes.rst holds the eye height, jitter, bit errors and vertical opening at that rate at every corner, and the comparison with the transistor PRBS7 eye at tt.

Every corner is free of bit errors with and without the noise. The eye height runs from 501 mV (ss_cold_rlow) to 776 mV (ss_hot), the jitter reaches 0.051 UI (ss_hot), and the least vertical opening at 1e-12 is 479 mV at ss_cold_rlow, where the gain is lowest and the output noise largest (1.6 mV rms). On the PRBS7 source of the eye bench at tt the model gives 733 mV and 0.004 UI against the transistors' 781 mV and 0.010 UI, 47.6 mV less eye height. The model limits each pair with a tanh, which approaches the switched current more slowly than a square-law pair (where such a pair has switched fully, at about 1.4 I/gm, the tanh gives 0.89 of the current). That is the likely cause of the lower eye, but no run isolated it.

.. figure:: prbs15_eye.png

   PRBS15 eye from the model at the corner with the least opening, noise added (``make prbs15``).

Sizing
------

N and h come from ``python3 -m fustap.sweep``, a sweep of the cascade gain equation fed with gm and capacitance per micron of sg13_lv NMOS measured in ngspice at every corner (``make devices``). It judges bandwidth at ss_hot, gain at ss_cold_rlow and ss_hot, noise at ss_hot and every tail's headroom. The netlist departs from the sweep's chosen point (14.5 uA/um instead of 13 uA/um, T^0.4 over rsil instead of PTAT, stage 1 narrowed after extraction), and the README compares the two.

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
     - 28,061 um2 (226.3 um by 124.0 um)
     - stage 1 pair in common centroid with dummies, other pairs interdigitated, loads of a stage side by side, every tail in one row with dummies, neutralisation capacitors mirrored about each stage's axis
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

- The bias tree, the output stage and the routes between blocks are not drawn. Their wiring is an estimate, and the bandwidth misses 1.8 GHz at ss_hot when every route estimate is doubled.
- The extraction is capacitance only. Wire resistance, substrate coupling and inductance are not simulated.
- Power-up, supply ripple and supply noise were not simulated, and no ESD or pad structure is part of the IP.
- The transistor eye uses PRBS7 only. PRBS15 runs through the model alone, with the noise taken as flat at its 1 GHz density, and random jitter from noise is not reported.
- Inputs above 20 mVpp, overload recovery and the lower cutoff's effect on long runs of equal bits were not simulated on transistors.
- At the crossed corners the tails leave saturation at 100 C and 1.08 V (pending, crossed_tail_headroom), and the offset, the model and mismatch were not run there.
- Mismatch is run with 50 samples for the offset at every corner, five for the eye at ss_hot and ss_cold_rlow, and five through the model bench at tt. The noise rows come from .noise, and the devices are silent in transient.
- A loss-of-signal detector and coupling between neighbouring lanes are not part of this IP.
