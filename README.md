# Fustap

Fustap is an inductorless limiting amplifier for the optical receiver lanes of a many-core processor, built at transistor level on IHP SG13G2. It takes the differential output of a transimpedance stage, tens of millivolts at 2.5 Gb/s, and drives a CML swing of about 600 mV differential into the next stage's input of 40 fF per side.

The gain comes from a cascade of seven resistively loaded NMOS differential pairs. From stage 2 on, each pair is 1.2 times smaller than the one before (down-scaling), so each stage drives a lighter load. Active-feedback pairs around stages 2 and 3, 4 and 5, and 6 and 7 and cross-coupled neutralisation capacitors on every stage extend the bandwidth without spiral coils, which keeps the lane free of magnetic coupling into its neighbours. An offset-cancellation loop senses the last gain stage through an rhigh and cap_cmim low-pass and steers current into the loads of stage 1. Every tail is mirrored from one reference current, a voltage proportional to T^0.4 over a kit rsil resistor, so the voltage drop across each load follows the rsil corner and the stage gain holds over the resistor corners. The level shift in the bias tree puts the tails above their finger ratio where the bandwidth binds (1.20 at ss_hot) and near it where the gain binds (0.97 at ss_cold_rlow).

```
            50 ohm      +----------------------------------- cascade -----------------------------------+
   tia_p ---/\/\--- inp |  S1 -o1- S2 -o2- S3 -o3- S4 -o4- S5 -o5- S6 -o6- S7 -o7-                          |--+-- cml_output -- outp -||- 40 fF
   tia_n ---/\/\--- inn |  ^o1     ^  Gf   |       ^  Gf   |       ^  Gf   |                                |  |                 outn -||- 40 fF
                        |  |       +--<----+       +--<----+       +--<----+                                |  |
                        +--|------------------------------------------------------------------------------+  |
                           +--- Gm pair <--- rhigh + cap_cmim low-pass <------------------------------------+   offset_loop
   iref (100 uA at tt, T^0.4 over rsil) --- bias_tree --- vbn --- every tail
```

doc/datasheet.rst is the reference manual: ports, the reference current and its law, operating conditions, the results per corner from the sign-off run, the behavioural model and its PRBS15 eyes, the layouts and what was not checked. Fustap has no logic.

## Blocks

Each block is one flat subcircuit in its own file, with the reason for each size beside the device.

| File | Subcircuit | Contents |
|---|---|---|
| circuits/cascade.sp | cascade | seven stages with rsil loads and 12 um tail fingers, three active-feedback pairs, neutralisation on every stage; every stage output and every feedback pair's gate pair is a port |
| circuits/offset_loop.sp | offset_loop | 1 MOhm rhigh per side with a 3.3 pF floating cap_cmim, lightly degenerated 32 um Gm pair with two tails |
| circuits/bias_tree.sp | bias_tree | reference device of four tail fingers with an rsil level shift, rhigh and cap_cmim filter on vbn |
| circuits/cml_output.sp | cml_output | 24 um NMOS pair with 391 ohm rsil loads and a 0.75 mA tail |
| circuits/fustap.sp | fustap, fustap_core | wiring of the four blocks and the estimated loads of the routes between them |

The cascade and the offset loop are drawn, and every bench runs on their extracted netlists. The bias tree and the output stage stay schematic. The routes between blocks are not drawn, so their loads stay as estimates in wires_route (input pins, o1 to the offset loop, o7 to the output stage and the offset loop, the straps that close the feedback pairs, output pins), with coupling between the p and n lines. fustap_core brings out every loop as a pair of ports (the three feedback pairs' gates and the offset loop's sense inputs), so a bench can open one loop and inject in series with it. The top level, fustap, closes them all.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC coupled, common mode vdd - 0.25 V within 50 mV |
| outp, outn | output | CML output into 40 fF per side, an eye height of 551 mV to 858 mV differential over the locked corners and up to 1.53 V over the crossed corners |
| iref | input | reference current, 100 uA at tt and proportional to T^0.4 over rsil, sunk by the bias tree |
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | substrate and ground |

## Layout

Each drawn block is one Magic script in layout/ that calls the kit's device generators and places and wires the devices. `make gds` builds build/gds/cascade.gds and build/gds/offset_loop.gds from them, and layout/resistor_layers.py adds the EXTBlock and nSD layers that Magic leaves off rhigh. `make pictures` draws the plan views below from the built GDS.

| Block | Area | Matching | Sign-off (signoff/BLOCK.toml) |
|---|---|---|---|
| cascade | 28,061 um2 (226.3 um by 124.0 um) | stage 1 pair in common centroid (ABBA by quarters) with dummies, other pairs interdigitated, loads of a stage side by side, every tail in one row with dummies, neutralisation capacitors mirrored about each stage's axis, drain lines on the far side of the gate row | SIGNOFF PASS: no DRC error, LVS match of 58 devices and 25 ports, 789 fF of extracted wiring, common-centroid fault caught by LVS |
| offset_loop | 5,141 um2 (74.5 um by 69.0 um) | rhigh strips of the two sides interleaved, Gm pair in common centroid with dummies, tails side by side, the floating cap_cmim between the two sides, fp and fn labelled | SIGNOFF PASS: no DRC error, LVS match, 182 fF of extracted wiring, filter pole 13.5 kHz to 27.4 kHz |

Besides its area, each block configuration has one row that a bench measures: the gain of the whole amplifier around the drawn cascade, and the pole of the drawn offset loop's sense filter (10 kHz to 40 kHz, the project's own bound around its 20 kHz). The extracted wiring is capacitance only.

![cascade layout](doc/cascade_layout.png)

![offset loop layout](doc/offset_loop_layout.png)

## Results

Figures are from the sign-off run `signoff run signoff/fustap.toml` with the cascade and the offset loop extracted, which CI makes on every landing, and from the same benches on the schematic (`signoff sim signoff/fustap.toml BENCH --schematic`, run once for this table). The schematic column has no wire loads inside the drawn blocks, because their estimates left the top level when the blocks were drawn. Worst is over the five corners tt, ss_hot, ss_cold, ss_cold_rlow and ff_cold at the nominal input common mode. The offset is three sample standard deviations of 50 fixed-seed mismatch samples. signoff words every row of a models configuration as met or missed on the schematic, but that run's cells.spice holds the extracted cascade and offset loop (579 device instances), and its notes list only the bias tree and the output stage as simulated from their SPICE netlists.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst | Where |
|---|---|---|---|---|---|
| Differential gain at 100 MHz | at least 30 dB | 35.5 dB | 35.5 dB | 30.3 dB | ss_cold_rlow |
| Bandwidth into 2 x 40 fF | at least 1.8 GHz | 2.72 GHz | 2.32 GHz | 1.82 GHz | ss_hot |
| Input capacitance per side at 1 GHz | at most 100 fF | 73.9 fF | 87.6 fF | 92.7 fF | ff_cold |
| Eye height, 20 mVpp PRBS7 at 2.5 Gb/s | at least 350 mV | 782 mV | 781 mV | 551 mV | ss_cold_rlow |
| Input-referred noise at 1 GHz | at most 4 nV/rtHz | 3.05 nV/rtHz | 3.07 nV/rtHz | 3.80 nV/rtHz | ss_hot |
| Residual input offset, 3 sigma | within 3 mV | not run | -0.91 mV to 1.05 mV |  | tt samples |
| Supply power with iref | at most 11 mW | 9.91 mW | 9.91 mW |  | tt |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | every corner |
| Offset loop phase margin | at least 60 deg | 95.9 deg | 95.3 deg | 95.0 deg | ss_hot |
| Peaking with feedback pairs closed | at most 1 dB | 0.01 dB | 0.10 dB | 0.12 dB | ss_hot |
| Feedback pairs' least phase margin (project row) | at least 45 deg | 121 deg | 122 deg | 116 deg | ss_hot |
| Data-dependent jitter (stretch) | at most 0.15 UI | 0.010 UI | 0.010 UI | 0.023 UI | ss_hot |
| Lower cutoff (stretch) | at most 1 MHz | 0.21 MHz | 0.21 MHz | 0.30 MHz | ff_cold |
| Model bandwidth error (model against the transistor AC) | at most 10 % | not run | 2.65 % | 3.57 % | ff_cold |

Gain, bandwidth, input capacitance, noise and eye height are also run with the input common mode at both ends of its window (vdd - 0.30 V and vdd - 0.20 V). On the extracted core the worst figures there are 30.2 dB, 1.81 GHz, 3.88 nV/rtHz and 544 mV with the common mode 50 mV low (at ss_cold_rlow, ss_hot, ss_hot and ss_cold_rlow) and 93.4 fF with it 50 mV high (ff_cold). The input capacitance at 0 C and 100 C at every corner reaches 96.2 fF (ff_cold at 100 C). The offset at every corner (50 samples each) reaches -1.39 mV to 1.61 mV (3 sigma, ss_cold_rlow). Five mismatch samples at ss_hot and ss_cold_rlow give an eye height of at least 533 mV and jitter of at most 0.061 UI. With every route load between blocks doubled, the bandwidth at ss_hot is 1.70 GHz, below 1.8 GHz (stretch row). A schematic-only run of every tail (signoff/schematic.toml) keeps each tail at least 2.2 mV above its saturation voltage at every corner and both ends of the window.

Outside CI, `make crossed` ran every block's short benches once at the crossings that the specification's ranges allow: ss, tt and ff each against both rsil and both cap_cmim corners, at 1.08 V and 1.32 V and at 0 C and 100 C, with the cascade and offset loop extracted (crossings/, doc/crossed_corners.md from that run). Every row of the specification held there, with the input capacitance at up to 97.9 fF (ff, rsil wcs, cap_cmim bcs, 100 C, 1.32 V). The tails bench did not: at 100 C and 1.08 V tails sit up to 106 mV below their saturation voltage at ff and 29 mV at tt, because the level-shifted reference device is in triode there and the stage 1 tail carries up to 2.4 times its finger ratio. The power then reaches 17.2 mW and the eye height 1.53 V at ff. This is on the pending list as crossed_tail_headroom (doc/failures.rst, Reference device in triode at the hot crossed corners).

The model bench fits the behavioural model to block runs of the same netlists at each corner (doc/datasheet.rst, Behavioural model). Against the transistors of the same run its gain is within 0.02 dB, its noise within 1.1 % and its lower cutoff within 1.4 % at every corner, and its worst figures are 30.36 dB (ss_cold_rlow) and 3.84 nV/rtHz (ss_hot). Over five mismatch samples at tt its residual offset spans -1.36 mV to 1.52 mV (3 sigma).

Every binding row is met on the extracted core, but two with little to spare. The bandwidth at ss_hot is 1 % above its row with the common mode 50 mV low, and the gain at ss_cold_rlow 0.17 dB above its row there, and the two bind against each other through the feedback pairs' loop gain. The stretch row with doubled routes is missed, so the top-level routes must stay near their estimate. doc/failures.rst records how extraction first cost 11 % of bandwidth and 11 fF of input capacitance and how the design was reworked.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye is from `make` (the eye bench at tt, cascade and offset loop extracted).

## Sizing sweep

N, h, the current density, Vdrop, the feedback loop gain T and the reference law come from `python3 -m fustap.sweep`, fed with gm, gds, Cgg, Cgd, Cdd and drain noise per micron of sg13_lv_nmos, the 12 um tail finger with its VDSAT, the offset Gm device and the rsil and cap_cmim values that `python3 -m fustap.devices` measures in ngspice at every corner (fustap/data/devices.json, generated). It judges bandwidth at ss_hot, gain at ss_cold_rlow and ss_hot, noise and gm1 at ss_hot and the headroom of every tail at ss_hot and ss_cold_rlow, against the plan's budgets. No point of the grid meets every budget, so the sweep takes the point with the least summed shortfall.

The netlist is not the sweep's choice. The sweep takes every tail at its finger ratio, while the bias tree's level shift moves the tails off it on purpose, and the netlist keeps the stage 2 to 7 widths drawn for a 44 um stage 1 after stage 1 was cut to 40 um for the extracted input capacitance. tests/test_cascade_point.py keeps these differences as six strict expected failures, and signoff/pending lists them. doc/failures.rst records three attempts to bring the sweep to the netlist's point, none of which was kept.

| | Chosen point (sweep model) | Plain taper (sweep model) | Netlist's point (sweep model) | Netlist (extracted) |
|---|---|---|---|---|
| N, h | 7, 1.2 | 5, 1.2 | 7, 1.2 | 7, 1.11 then 1.2 |
| Density at tt, Vdrop at tt | 13.0 uA/um, 0.26 V | 15.0 uA/um, 0.22 V | 14.5 uA/um, 0.26 V | 14 uA/um, 0.23 to 0.26 V at the finger ratio |
| Feedback loop gain T at tt | 1.2 | 0 | 1.2 | 1.32, 1.46 and 1.28 (feedback bench) |
| Reference law | PTAT over rsil | PTAT over rsil | T^0.4 over rsil | T^0.4 over rsil |
| Gain at ss_cold_rlow | 31.0 dB | 32.1 dB | 30.5 dB | 30.3 dB |
| Gain at ss_hot | 38.4 dB | 42.4 dB | 33.6 dB | 37.2 dB |
| Bandwidth at tt | 2.20 GHz | 1.47 GHz | 2.37 GHz | 2.32 GHz |
| Bandwidth at ss_hot | 1.96 GHz | 1.12 GHz | 1.92 GHz | 1.82 GHz |
| Input capacitance at ff_cold | 85.0 fF | 85.0 fF | 85.0 fF | 92.7 fF |
| Noise at ss_hot, 1 GHz | 3.60 nV/rtHz | 3.49 nV/rtHz | 3.75 nV/rtHz | 3.80 nV/rtHz |
| Cascade current at tt | 5.08 mA | 4.49 mA | 5.63 mA | |

The sweep columns are from `python3 -m fustap.sweep --point 7 1.2 14.5 0.26 1.2 t04_rsil`, the last from the sign-off run above.

![(N, h) surface](doc/sweep_nh.png)

The surface is from `make sweep`.

## Running

The project needs ngspice 45, Magic and KLayout with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy, matplotlib and pytest, the klayout Python module in $PYTHON_EXE, GNU make, and `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands on the pending list, signoff/pending, which CI prints.

On a fresh machine, from the project root:

```
make setup all     # installs the Python packages, runs the PRBS7 eye at tt and writes doc/eye_tt.png
make setup test    # installs the Python packages, runs pytest, builds the GDS, runs signoff run on every configuration, prints the pending list
```

`make test` fails on SIGNOFF FAIL or ERROR and passes on SIGNOFF OPEN. `bash .ci/run` is what CI runs, and it ends in `make setup test`.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/fustap.toml | models | every row of the specification and the project's own rows, on the extracted cascade and offset loop |
| signoff/cascade.toml | analog | DRC, LVS and extraction of the cascade, and the amplifier's gain around it |
| signoff/offset_loop.toml | analog | DRC, LVS and extraction of the offset loop, and its sense filter's pole |
| signoff/schematic.toml | models | the headroom of every tail, read by instance name on the schematic |

Other targets are `make gds` (the drawn blocks), `make pictures` (their plan views), `make sweep` (the sweep and its surface), `make devices` (device data, a few seconds of ngspice), `make prbs` (benches/prbs7.inc, generated by fustap.prbs), `make model` (the model bench at every corner and the datasheet's AC plots), `make prbs15` (the model's PRBS15 eyes at every corner, doc/prbs15_eyes.rst and doc/prbs15_eye.png, after `make eye`), `make results` (doc/results.rst, the datasheet's table, from the last `signoff run signoff/fustap.toml`) and `make crossed` (every block's short benches at the crossed corners of crossings/corners.toml, 44 minutes on 7 cores here, most of it the eye, and doc/crossed_corners.md from signoff's tables). While designing, `signoff sim signoff/fustap.toml BENCH --corner tt` runs one bench at one corner.

## Benches

| Bench | Figures | Method |
|---|---|---|
| ac | gain_db, bandwidth_ghz, lower_cutoff_mhz, peaking_db | AC from 100 Hz to 20 GHz, gain at 100 MHz, -3 dB points and peak against it |
| input_cap | cin_ff | AC at 1 GHz with differential drive, Im(I)/(2 pi f V) at each input pin, the larger |
| eye | height_mv, ddj_ui, bit_errors | 20 mVpp PRBS7 at 2.5 Gb/s at 10 ps steps, second pattern period measured by fustap.eye, filter voltage (fp to fn) printed at the start and end of that period |
| noise | input_noise_nv | .noise to the differential output, referred to the differential source, source resistors noiseless |
| offset | offset_mv | one mismatch sample, DC output offset divided by the 100 MHz gain |
| power | power_mw | transient with idle input, mean supply current including iref, times vdd |
| loop | phase_margin_deg | equal and opposite injection in series with both sense inputs of the offset loop, margin by fustap.loop |
| feedback | phase_margin_deg and, for each pair, its margin, 0 dB frequency and low-frequency loop gain | each feedback pair opened at its gates in turn by equal and opposite injection, margin by `fustap.loop --local`, negative for a pair that feeds back positively, 180 degrees for a loop whose gain stays below 1 |
| tails | least_mv, each tail's VDS - VDSAT, stage1_ratio | operating point read by instance name, so in signoff/schematic.toml only |
| filter | pole_khz | the offset loop's sense filter alone, biased from the bias tree, its Gm drains on stage 1's loads (signoff/offset_loop.toml) |
| model | the model's gain_db, bandwidth_ghz, lower_cutoff_mhz, input_noise_nv and offset_mv, the same five from the transistors, bandwidth_error_pct | command bench `python3 -m fustap.model_bench`: block runs (benches/model_ac.sp and benches/model_dc.sp) through the corner's header and netlist, the model's parameters fitted to them, and the whole amplifier's AC, .noise and DC offset with every loop closed |

Every bench drives the input through 50 ohm per side (25 ps edges in the eye bench), loads each output with 40 fF, takes vdd from the corner and iref from a bench reference (a behavioural voltage proportional to T^0.4 over a kit rsil resistor, copied by a current-controlled source, 100 uA at tt). route_load scales the route estimates for the doubled-route case. Every bench puts a 1 TOhm shunt on every node, which the operating point of the extracted core needed to converge at the cold corners.

## Planted faults

| Patch | Fails |
|---|---|
| tests/faults/swapped_loop_drains.patch (schematic and layout script) | loop_stability (the margin turns negative) |
| tests/faults/uncrossed_feedback_pair.patch (schematic and layout script) | bandwidth (the pair latches), and feedback_pair_stability (its loop gain turns negative) as a second entry |
| tests/faults/crossed_common_centroid.patch (layout script) | LVS of the cascade |
| tests/faults/stage1_quarter_tail.patch (schematic and layout script) | gain, and model_gain (the model's gain from the block runs) as a second entry |

Fustap has no logic, so it has no logic testbench, OpenROAD flow or logic fault. doc/design_review.rst holds the review of the plan and of the built design, and doc/failures.rst the design failures met so far.
