# Fustap

Fustap is an inductorless limiting amplifier for the optical receiver lanes of a many-core processor, built at transistor level on IHP SG13G2. It takes the differential output of a transimpedance stage, tens of millivolts at 2.5 Gb/s, and drives a CML swing of about 600 mV differential into the next stage's input of 40 fF per side.

The gain comes from a cascade of seven resistively loaded NMOS differential pairs. From stage 2 on, each pair is 1.2 times smaller than the one before (down-scaling), so each stage drives a lighter load. Active-feedback pairs around stages 2 and 3, 4 and 5, and 6 and 7 and cross-coupled neutralisation capacitors on every stage extend the bandwidth without spiral coils, which keeps the lane free of magnetic coupling into its neighbours. An offset-cancellation loop senses the last gain stage through an rhigh and cap_cmim low-pass and steers current into the loads of stage 1. Every tail is mirrored from one reference current, a voltage proportional to absolute temperature over a kit rsil resistor, so the voltage drop across each load follows the rsil corner and the stage gain holds over the resistor corners. The bias tree holds every tail at its finger ratio, its main reference under a replica of a stage's input device. The feedback pairs' tails take their own line, whose current follows the square of the rsil to rppd ratio, so the feedback pairs carry more current where the loads are slow (bandwidth) and less where they are fast (gain).

```
            50 ohm      +----------------------------------- cascade -----------------------------------+
   tia_p ---/\/\--- inp |  S1 -o1- S2 -o2- S3 -o3- S4 -o4- S5 -o5- S6 -o6- S7 -o7-                          |--+-- cml_output -- outp -||- 40 fF
   tia_n ---/\/\--- inn |  ^o1     ^  Gf   |       ^  Gf   |       ^  Gf   |                                |  |                 outn -||- 40 fF
                        |  |       +--<----+       +--<----+       +--<----+                                |  |
                        +--|------------------------------------------------------------------------------+  |
                           +--- Gm pair <--- rhigh + cap_cmim low-pass <------------------------------------+   offset_loop
   iref (206 uA at tt, PTAT over rsil) --- bias_tree --- vbn --- every main tail
                                                      +-- vbf --- the feedback pairs' tails
```

doc/datasheet.rst is the reference manual: ports, the reference current and its law, operating conditions, the results per corner from the sign-off run, the behavioural model and its PRBS15 eyes, the layouts and what was not checked.

A loss-of-signal detector senses stage 5's output, and its logic (rtl/los_logic.sv) raises los when the input falls below a selectable level (3, 5, 7 or 10 mVpp), mutes the output while los is high if squelch is set, and powers the lane down on pd. The detector and the level shifters between the logic's supply (dvdd) and vdd are transistor blocks, and the logic goes through OpenROAD-flow-scripts on ihp-sg13g2.

## Blocks

Each block is one flat subcircuit in its own file, with the reason for each size beside the device.

| File | Subcircuit | Contents |
|---|---|---|
| circuits/cascade.sp | cascade | seven stages with rsil loads and 16 um tail fingers on vbn, three active-feedback pairs with their tails on vbf, neutralisation on every stage; every stage output and every feedback pair's gate pair is a port |
| circuits/offset_loop.sp | offset_loop | 1 MOhm rhigh per side with a 3.3 pF floating cap_cmim, lightly degenerated 32 um Gm pair with two tails |
| circuits/bias_tree.sp | bias_tree | main reference of seven tail fingers under a replica input device, one finger under rppd between the pin and the gates, the feedback reference held at a replica tail node by a small amplifier, the squared rsil to rppd law, rppd and cap_cmim filters on vbn and vbf |
| circuits/cml_output.sp | cml_output | 28 um NMOS pair with 391 ohm rsil loads and a tail of 25 fingers, cross-coupled neutralisation, squelch devices |
| circuits/los_detector.sp | los_detector | two gain stages on o5 with an offset loop of their own, full-wave rectifier against a replica carrying the threshold, threshold bank with level and hysteresis switches, comparator |
| circuits/los_interface.sp | los_interface | level shifters from dvdd to vdd (pd, squelch, three level lines) and from vdd to dvdd (the comparator) |
| circuits/sense_hold.sp | sense_hold | pmos switches between o7 and the offset loop's filter, open in power-down |
| circuits/fustap.sp | fustap, fustap_core | wiring of the blocks and the estimated loads of the routes between them |
| rtl/los_logic.sv | los_logic | synchronisers, assert and deassert filters, holds after reset and pd, squelch and power-down control, clock gating, level select |

The cascade and the offset loop are drawn, and every bench runs on their extracted netlists. The bias tree and the output stage stay schematic. The routes between blocks are not drawn, so their loads stay as estimates in wires_route (input pins, o1 to the offset loop, o7 to the output stage and the offset loop, the straps that close the feedback pairs, output pins), with coupling between the p and n lines. fustap_core brings out every loop as a pair of ports (the three feedback pairs' gates, the offset loop's sense inputs, the detector's own loop and its hysteresis select), so a bench can open one loop and inject in series with it or hold it. The top level, fustap, closes them all.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC coupled, common mode vdd - 0.25 V within 50 mV |
| outp, outn | output | CML output into 40 fF per side, a settled swing of 502 mV to 679 mV differential over the locked corners and 498 mV to 715 mV over the operating range |
| iref | input | reference current, 206 uA at tt, 0.103 V times T / 300.15 K over a kit rsil 4 um by 285.7 um, within 5 %, sunk by the bias tree at 0.54 V to 0.89 V |
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | substrate and ground |
| los | output (dvdd) | high while the input amplitude is below the assert level |
| los_level[1:0] | input (dvdd) | assert level: 3, 5, 7 and 10 mVpp differential at the input |
| squelch | input (dvdd) | while high and los is high, the output is held at one static differential level |
| pd | input (dvdd) | powers the amplifier and the detector down; the host gates iref with it |
| refclk | input (dvdd) | 100 MHz clock of the logic, gated inside in power-down |
| rst_n | input (dvdd) | reset of the logic, asserted asynchronously, released on refclk |
| dvdd | supply | logic supply, 1.08 V to 1.32 V, independent of vdd |

## Layout

Each drawn block is one Magic script in layout/ that calls the kit's device generators and places and wires the devices. `make gds` builds build/gds/cascade.gds and build/gds/offset_loop.gds from them, and layout/resistor_layers.py adds the EXTBlock and nSD layers that Magic leaves off rhigh. `make pictures` draws the plan views below from the built GDS.

| Block | Area | Matching | Sign-off (signoff/BLOCK.toml) |
|---|---|---|---|
| cascade | 24,070 um2 (236.0 um by 102.0 um) | stage 1 pair in common centroid (ABBA by quarters) with dummies, other pairs interdigitated, loads of a stage side by side, every tail in one row with dummies, neutralisation capacitors mirrored about each stage's axis, drain lines on the far side of the gate row | SIGNOFF PASS: no DRC error, LVS match of 58 devices and 26 ports, 1019 fF of extracted wiring, common-centroid fault caught by LVS |
| offset_loop | 5,141 um2 (74.5 um by 69.0 um) | rhigh strips of the two sides interleaved, Gm pair in common centroid with dummies, substrate ties beside the dummies and under the tails, tails side by side, the floating cap_cmim between the two sides, fp and fn labelled | SIGNOFF PASS: no DRC error, LVS match, 182 fF of extracted wiring, filter pole 13.5 kHz to 27.4 kHz |

Besides its area, each block configuration has one row that a bench measures: the gain of the whole amplifier around the drawn cascade, and the pole of the drawn offset loop's sense filter (10 kHz to 40 kHz, the project's own bound around its 20 kHz). The extracted wiring is capacitance only.

![cascade layout](doc/cascade_layout.png)

![offset loop layout](doc/offset_loop_layout.png)

## Results

Figures are from the sign-off run `signoff run signoff/fustap.toml` with the cascade and the offset loop extracted, which CI makes on every landing, and from the same benches on the schematic (`signoff sim signoff/fustap.toml BENCH --schematic`, run once for this table). The schematic column has no wire loads inside the drawn blocks, because their estimates left the top level when the blocks were drawn. Worst is over the five corners tt, ss_hot, ss_cold, ss_cold_rlow and ff_cold at the nominal input common mode. The table is still that of the last complete sign-off run before the detector joined the top level. With the detector at o5, signoff sim gave 33.22 dB and 2.010 GHz at tt, 1.901 GHz at ss_cold, 569 mV of eye height and 9.72 mW at tt, and 3.79 nV/rtHz at ss_hot; doc/results.rst was not regenerated. The offset is three sample standard deviations of 50 fixed-seed mismatch samples. signoff words every row of a models configuration as met or missed on the schematic, but that run's cells.spice holds the extracted cascade and offset loop (662 extracted MOS devices device instances), and its notes list only the bias tree and the output stage as simulated from their SPICE netlists.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst | Where |
|---|---|---|---|---|---|
| Differential gain at 100 MHz | at least 30 dB | 33.2 dB | 33.2 dB | 32.1 dB | ff_cold |
| The same, 20 mismatch samples | at least 30 dB | not run | 32.8 dB to 33.8 dB | 31.6 dB | ff_cold, sample 15 |
| Bandwidth into 2 x 40 fF | at least 1.8 GHz | 2.50 GHz | 2.03 GHz | 1.91 GHz | ss_cold |
| The same, 20 mismatch samples | at least 1.8 GHz | not run | 1.98 GHz to 2.05 GHz | 1.86 GHz | ss_cold, sample 10 |
| Input capacitance per side at 1 GHz | at most 100 fF | 72.2 fF | 85.7 fF | 88.9 fF | ff_cold |
| Eye height, 20 mVpp PRBS7 at 2.5 Gb/s | at least 350 mV | 572 mV | 572 mV | 507 mV | ss_cold_rlow |
| Input-referred noise at 1 GHz | at most 4 nV/rtHz | 3.24 nV/rtHz | 3.27 nV/rtHz | 3.79 nV/rtHz | ss_hot |
| Residual input offset, 3 sigma | within 3 mV | not run | -1.17 mV to 1.21 mV |  | tt samples |
| Supply power with iref | at most 11 mW | 9.10 mW | 9.10 mW |  | tt |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | every corner |
| Offset loop phase margin | at least 60 deg | 98.7 deg | 98.2 deg | 96.4 deg | ss_cold |
| Peaking with feedback pairs closed | at most 1 dB | 0.01 dB | 0.07 dB | 0.08 dB | ss_cold |
| Feedback pairs' least phase margin (project row) | at least 45 deg | 130 deg | 130 deg | 106 deg | ss_hot |
| Settled output swing (project row) | 480 mV to 720 mV | 565 mV | 565 mV | 502 mV and 679 mV | ss_cold_rlow and ss_hot |
| Data-dependent jitter (stretch) | at most 0.15 UI | 0.012 UI | 0.017 UI | 0.032 UI | ss_hot |
| Lower cutoff (stretch) | at most 1 MHz | 0.15 MHz | 0.15 MHz | 0.20 MHz | ff_cold |
| Model bandwidth error (model against the transistor AC) | at most 10 % | not run | 3.37 % | 3.65 % | ff_cold |

Gain, bandwidth, input capacitance, noise and eye height are also run with the input common mode at both ends of its window (vdd - 0.30 V and vdd - 0.20 V), where the worst figures on the extracted core are 31.96 dB (ff_cold), 1.909 GHz (ss_cold), 3.87 nV/rtHz (ss_hot) and 507 mV (ss_cold_rlow), each with the common mode 50 mV low, and 89.6 fF (ff_cold) with it 50 mV high. The locked mismatch rows hold in every one of 20 samples at every corner: the least gain is 31.58 dB (ff_cold, sample 15) and the least bandwidth 1.863 GHz (ss_cold, sample 10), and 31.46 dB and 1.859 GHz with the common mode 50 mV low. With the reference current at 0.95 and 1.05 of its law across the input window, the gain is at least 30.63 dB (ff_cold) and the bandwidth at least 1.849 GHz (ss_cold), so every binding row holds within 5 % of the law at nominal matching. The offset at every corner (50 samples each) reaches -1.23 mV to 1.27 mV (3 sigma). Five mismatch samples at ss_hot and ss_cold_rlow give an eye height of at least 503 mV and jitter of at most 0.065 UI. With every route load between blocks doubled, the bandwidth is at least 1.840 GHz at ss_cold (stretch row). Supply ripple reaches the input at up to 4.7 uV per mV in five mismatch samples at tt and ss_hot (stretch row).

signoff/schematic.toml runs the short benches on the schematic at every crossing of the operating range (ss, tt, ff, sf and fs against both rsil and both cap_cmim corners, 1.08 V and 1.32 V, 0 C and 100 C, the input window for the tails) and gates CI. Every tail stays at 0.90 to 1.09 of its finger ratio and at least 8.7 mV above its saturation voltage (6.8 mV in 20 samples at ss_cold_rlow with the common mode 50 mV low), the power stays between 6.9 mW and 12.2 mW (ff, rsil bcs, 100 C, 1.32 V) without the detector, and reaches 13.08 mW there with the detector at o5, over the 13 mW of power_range (pending), the settled output swing between 498 mV to 715 mV, and the bias tree's loops keep 70 degrees of phase margin. The bias reaches the same point after 100 ns and 10 us supply ramps and sweeps from both sides (within 5 uV). After a 100 ns ramp from 0 V the first 100 error-free bits of PRBS7 begin 6.7 ns (ss_hot) to 42 ns (ff_cold) before the supply reaches 90 % (signoff sim of the wake bench with the detector on the top level). These figures are from the sign-off run of the previous design, except where the CI run of this one is named.

`make crossed` runs the long benches (ac, input capacitance, noise, power, both loops, eye) once at the same crossings with the core extracted, outside CI. It was not repeated for this bias tree, so doc/crossed_corners.md still holds the previous design's run.

The model bench fits the behavioural model to block runs of the same netlists at each corner (doc/datasheet.rst, Behavioural model). Against the transistors of the same run its bandwidth is within 3.7 % at every corner (model_agreement, worst at ff_cold), its gain within 0.013 dB, its noise within 1.6 % and its lower cutoff within 0.8 %. Over five mismatch samples at tt its residual offset spans -0.54 mV to 0.86 mV (3 sigma).

The detector's rows hold at the five corners on the same run: the assert levels within 1.29 dB of their settings (1.40 dB with iref 5 % off its law), 3.0 dB to 5.0 dB of hysteresis, loss read at every setting with no input, the comparator high through 72 equal digits of a 20 mVpp PRBS7, 5.1 mVpp at the muted output at ss_hot (16.2 mVpp at ss_cold in `make lane_corners`, extracted core), 3.9 uA in power-down at tt, 39 ns (tt) and 51 ns (ss_hot) from pd falling to error-free data at the analog top level with squelch_on low (through the logic the output stays muted for the 48-cycle hold after pd falls), and the model's assert levels within 7.9 % of the transistors'. The logic's testbenches count no failure on the RTL and the routed netlist, and the routed logic has 1.58 ns of setup and 0.09 ns of hold slack with a 5 % derate. Three things are not met, and their rows stand in signoff/pending: the 3 mVpp setting over 20 mismatch samples at ss_cold_rlow (its level spreads over more than 3 dB, and 2 samples read signal with no input), the same samples after a power-down, and the response of the 7 and 10 mVpp settings to 2.5 Gb/s data, which their DC-equivalent levels overstate (doc/datasheet.rst, Loss-of-signal detector, squelch and power-down).

doc/failures.rst records how the mismatch and reference-tolerance margins were won and what was tried and not kept.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye is from `make` (the eye bench at tt, cascade and offset loop extracted).

## Sizing sweep

N, h, the current density, Vdrop, the feedback loop gain T and the reference law come from `python3 -m fustap.sweep`, fed with gm, gds, Cgg, Cgd, Cdd and drain noise per micron of sg13_lv_nmos, the 16 um tail finger with its VDSAT, the offset Gm device and the rsil, rppd and cap_cmim values that `python3 -m fustap.devices` measures in ngspice at every corner (fustap/data/devices.json, generated). It takes the reference's PTAT law over rsil and the feedback tails' squared rsil to rppd law, stages 2 on at 1/1.4 of stage 1's current density and stage 7 at 1.4 times the taper. It judges bandwidth at ss_hot, gain at ss_cold_rlow and ss_hot, noise and gm1 at ss_hot and the headroom of every tail at ss_hot and ss_cold_rlow, against the plan's budgets. No point of the grid meets every budget, so the sweep takes the point with the least summed shortfall.

The netlist is not the sweep's choice. The sweep chooses 14 uA/um, Vdrop 0.22 V and T = 0.8, where the netlist is drawn at 15 uA/um, 0.26 V and T = 1.2, and the sweep's model of the feedback law, the stage 1 headroom and the bandwidth at ss_hot differs from the transistors (the gain at ff_cold, which binds on the transistors, is not among its targets). tests/test_cascade_point.py keeps these differences as ten strict expected failures, and signoff/pending lists them. doc/failures.rst records three attempts to bring the sweep to the netlist's point, none of which was kept.

| | Chosen point (sweep model) | Plain taper (sweep model) | Netlist's point (sweep model) | Netlist (extracted) |
|---|---|---|---|---|
| N, h | 7, 1.2 | 5, 1.2 | 7, 1.2 | 7, 1.15 to 1.2 from stage 2 to 6 |
| Density at tt, Vdrop at tt | 14.0 uA/um, 0.22 V | 14.0 uA/um, 0.20 V | 15.0 uA/um, 0.26 V | 15 uA/um, 0.26 V |
| Feedback loop gain T at tt | 0.8 | 0 | 1.2 | 1.23, 1.37 and 1.19 (feedback bench) |
| Reference law | PTAT over rsil | PTAT over rsil | PTAT over rsil | PTAT over rsil |
| Gain at ss_cold_rlow | 34.2 dB | 32.0 dB | 36.9 dB | 33.08 dB |
| Gain at ss_hot | 36.3 dB | 41.9 dB | 36.5 dB | 34.58 dB |
| Gain at ff_cold (not judged by the sweep) | 32.8 dB | 30.4 dB | 35.7 dB | 32.07 dB |
| Bandwidth at tt | 1.88 GHz | 1.25 GHz | 2.19 GHz | 2.03 GHz |
| Bandwidth at ss_hot | 2.03 GHz | 0.96 GHz | 2.44 GHz | 1.96 GHz |
| Input capacitance at ff_cold | 85.0 fF | 85.0 fF | 85.0 fF | 88.9 fF |
| Noise at ss_hot, 1 GHz | 3.52 nV/rtHz | 3.54 nV/rtHz | 3.34 nV/rtHz | 3.79 nV/rtHz |
| Cascade current at tt | 5.44 mA | 4.45 mA | 5.75 mA | |

The sweep columns are from `python3 -m fustap.sweep --point 7 1.2 15 0.26 1.2 ptat_rsil`, the last from the sign-off run above.

![(N, h) surface](doc/sweep_nh.png)

The surface is from `make sweep`.

## Running

The project needs ngspice 45 (with its d_cosim and Icarus bridge), Magic and KLayout with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Yosys and OpenROAD-flow-scripts in $FLOW_HOME (ihp-sg13g2 platform), Python 3.11 with numpy, scipy, matplotlib and pytest, the klayout Python module in $PYTHON_EXE, GNU make, and `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands on the pending list, signoff/pending, which CI prints.

On a fresh machine, from the project root:

```
make setup all     # installs the Python packages, runs the PRBS7 eye at tt and writes doc/eye_tt.png
make setup test    # installs the Python packages, runs pytest, builds the GDS, runs signoff run on every configuration, prints the pending list
```

`make test` runs the configurations side by side and fails on SIGNOFF FAIL or ERROR and passes on SIGNOFF OPEN. `bash .ci/run` is what CI runs, and it ends in `make setup test`.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/fustap.toml | models | every row of the specification and the project's own rows, on the extracted cascade and offset loop, the detector's, squelch and power-down rows, the logic's testbenches and flow, and the whole lane with its logic at tt |
| signoff/cascade.toml | analog | DRC, LVS and extraction of the cascade, and the amplifier's gain around it |
| signoff/offset_loop.toml | analog | DRC, LVS and extraction of the offset loop, and its sense filter's pole |
| signoff/schematic.toml | models | on the schematic at every crossing of the operating range: every tail's headroom and ratio (read by instance name), power, output swing and the bias loops' margins; start-up and wake-up at the locked corners |

Other targets are `make gds` (the drawn blocks), `make pictures` (their plan views), `make sweep` (the sweep and its surface), `make devices` (device data, a few seconds of ngspice), `make prbs` (benches/prbs7.inc, the wake-up bench's 757-bit benches/prbs7_wake.inc, the lane bench's benches/prbs7_lane.inc and the long-run pattern benches/prbs7_run.inc, generated by fustap.prbs), `make logic` (the logic's testbenches on the RTL), `make flow` (the logic through OpenROAD-flow-scripts in build/flow, its figures and the testbenches on the routed netlist), `make lane` and `make lane_corners` (the whole lane with its logic at tt, and at every corner into doc/lane_corners.md), `make los_sine` (the detector against a stepped 100 MHz sine at tt, records/fustap.toml), `make los_ac` (the gain from the input to the tap and from the tap to the rectifier at tt, records/fustap.toml), `make model` (the model bench at every corner and the datasheet's AC plots), `make prbs15` (the model's PRBS15 eyes at every corner, doc/prbs15_eyes.rst and doc/prbs15_eye.png, after `make eye`), `make results` (doc/results.rst, the datasheet's table, from the last `signoff run signoff/fustap.toml`) and `make crossed` (every block's short benches at the crossed corners of crossings/corners.toml, 44 minutes on 7 cores when it had the 12 crossings of ss, tt and ff, most of it the eye, and not run since sf and fs were added, and doc/crossed_corners.md from signoff's tables). While designing, `signoff sim signoff/fustap.toml BENCH --corner tt` runs one bench at one corner.

## Benches

| Bench | Figures | Method |
|---|---|---|
| ac | gain_db, bandwidth_ghz, lower_cutoff_mhz, peaking_db | AC from 100 Hz to 20 GHz, gain at 100 MHz, -3 dB points and peak against it |
| input_cap | cin_ff | AC at 1 GHz with differential drive, Im(I)/(2 pi f V) at each input pin, the larger |
| eye | height_mv, ddj_ui, bit_errors | 20 mVpp PRBS7 at 2.5 Gb/s at 20 ps steps, second pattern period measured by fustap.eye, filter voltage (fp to fn) printed at the start and end of that period |
| noise | input_noise_nv | .noise to the differential output, referred to the differential source, source resistors noiseless |
| offset | offset_mv | one mismatch sample, DC output offset divided by the 100 MHz gain |
| power | power_mw | transient with idle input, mean supply current including iref, times vdd |
| loop | phase_margin_deg | equal and opposite injection in series with both sense inputs of the offset loop, margin by fustap.loop |
| feedback | phase_margin_deg and, for each pair, its margin, 0 dB frequency and low-frequency loop gain | each feedback pair opened at its gates in turn by equal and opposite injection, margin by `fustap.loop --local`, negative for a pair that feeds back positively, 180 degrees for a loop whose gain stays below 1 |
| tails | least_mv and each tail's VDS - VDSAT, ratio_min, ratio_max and each tail's current over its share of its reference's, the iref pin's voltage and the unit currents | operating point read by instance name, so in signoff/schematic.toml only |
| swing | swing_mv, limited_mv | DC sweep of the input held at each level of 20 mVpp (and of 40 mVpp, to show that the output has limited) with the offset loop's sense held on the last stage's common mode, so the settled levels of long runs of equal bits |
| psrr | supply_differential, supply_common, supply_input_uv | AC with the ripple on vdd and iref clean, largest from 10 kHz to 1 GHz, the differential part referred to the input by the signal gain at the same frequency |
| startup | dc_mv, ramp_mv | vbn, vbf, the iref pin and an output after supply ramps from 0 V and after supply sweeps from below and above, against the operating point (signoff/schematic.toml) |
| bias_loop | phase_margin_deg | both reference loops opened at their gates, Middlebrook's double injection, margin by `fustap.loop --local` (signoff/schematic.toml) |
| wake | wake_ns, errors_after | 100 ns supply ramp with iref following it and 20 mVpp PRBS7, time from vdd at 90 % to the first run of 100 correct bits, by fustap.wake (signoff/schematic.toml) |
| los_levels | assert and deassert levels of each setting in mVpp, assert_error_db, hysteresis_min_db, hysteresis_max_db, idle_low | one DC sweep of a DC-equivalent input through the four settings with the hysteresis held on and off, the offset loop and the detector's own loop held at their no-input point; each trip the mean of both input signs |
| los_run | run_cmp_least, deassert_ns | 20 mVpp PRBS7 with a run of 72 equal digits at a level select, the comparator's least output from 40 ns on |
| squelch | activity_mv, level_mv | squelch on, PRBS7 scaled to the amplitude, peak-to-peak differential output from 8 ns to 20 ns |
| power_down | pd_supply_ua, pd_iref_pin_mv, pd_dvdd_ua, dark_cmp_mv | operating point with pd high and iref gated; then 100 ns of pd in a transient and the comparator on a dark input from 480 ns to 1 us after pd falls |
| pd_wake | wake_ns, errors_after | 50 ns of pd in 20 mVpp PRBS7, time from pd falling to the first 100 correct bits, by `fustap.wake --pd` |
| los_interface | delay_max_ns, ivdd_ua, idvdd_ua | every level shifter at the corner's supplies and with vdd and dvdd 0.24 V apart either way |
| lane | deassert_ns, assert_ns, deassert2_ns, squelch_mv, bit_errors, cpu_s | amplifier, detector and logic (d_cosim, Icarus) on two PRBS7 bursts after reset with squelch high, by fustap.lane |
| logic, logic_flow | failures, unknown_outputs; slacks, violations and the routed netlist's failures | command benches: benches/logic/run.sh on the RTL, flow/run.sh through OpenROAD-flow-scripts |
| filter | pole_khz | the offset loop's sense filter alone, biased from the bias tree, its Gm drains on stage 1's loads (signoff/offset_loop.toml) |
| model | the model's gain_db, bandwidth_ghz, lower_cutoff_mhz, input_noise_nv and offset_mv, the same five from the transistors, bandwidth_error_pct | command bench `python3 -m fustap.model_bench`: block runs (benches/model_ac.sp and benches/model_dc.sp) through the corner's header and netlist, the model's parameters fitted to them, and the whole amplifier's AC, .noise and DC offset with every loop closed |

Every bench drives the input through 50 ohm per side (25 ps edges in the eye bench), loads each output with 40 fF, takes vdd from the corner and iref from a bench reference (a behavioural voltage proportional to absolute temperature over a kit rsil resistor, copied by a current-controlled source, 206 uA at tt). iref_scale moves it off its law for the tolerance rows, and route_load scales the route estimates for the doubled-route case. Every bench puts a 1 TOhm shunt on every node, which the operating point of the extracted core needed to converge at the cold corners, and starts the operating point with gmin stepping, because Newton from the initial guess did not converge in any run of the whole amplifier.

## Planted faults

| Patch | Fails |
|---|---|
| tests/faults/swapped_loop_drains.patch (schematic and layout script) | loop_stability (the margin turns negative) |
| tests/faults/uncrossed_feedback_pair.patch (schematic and layout script) | bandwidth (the pair latches), and feedback_pair_stability (its loop gain turns negative) as a second entry |
| tests/faults/crossed_common_centroid.patch (layout script) | LVS of the cascade |
| tests/faults/stage1_quarter_tail.patch (schematic and layout script) | gain, and model_gain (the model's gain from the block runs) as a second entry |
| tests/faults/los_deassert_count.patch (RTL) | logic_function (the deassert filter compared against the assert count) |

doc/design_review.rst holds the review of the plan and of the built design, and doc/failures.rst the design failures met so far.
