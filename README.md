# Fustap

Fustap is an inductorless limiting amplifier for the optical receiver lanes of a many-core processor, built at transistor level on IHP SG13G2. It takes the differential output of a transimpedance stage, tens of millivolts at 2.5 Gb/s, and drives a CML swing of about 600 mV differential into the next stage's input of 40 fF per side.

The gain comes from a cascade of seven resistively loaded NMOS differential pairs, each 1.2 times smaller than the one before (down-scaling), so each stage drives a lighter load. Active-feedback pairs around stages 2 and 3, 4 and 5, and 6 and 7 and cross-coupled neutralisation capacitors on every stage extend the bandwidth without spiral coils, which keeps the lane free of magnetic coupling into its neighbours. An offset-cancellation loop senses the last gain stage through an rhigh and cap_cmim low-pass and steers current into the loads of stage 1. Every tail is mirrored from one reference current, a PTAT voltage over a kit rsil resistor, so the voltage drop across each load follows the rsil corner and the stage gain holds over the resistor corners. Over temperature the drop rises with the PTAT voltage, and the gain at ss rises from 33.9 dB at 0 C to 39.2 dB at 100 C.

```
            50 ohm      +----------------------------------- cascade -----------------------------------+
   tia_p ---/\/\--- inp |  S1 -o1- S2 -o2- S3 -o3- S4 -o4- S5 -o5- S6 -o6- S7 -o7-                          |--+-- cml_output -- outp -||- 40 fF
   tia_n ---/\/\--- inn |  ^o1     ^  Gf   |       ^  Gf   |       ^  Gf   |                                |  |                 outn -||- 40 fF
                        |  |       +--<----+       +--<----+       +--<----+                                |  |
                        +--|------------------------------------------------------------------------------+  |
                           +--- Gm pair <--- rhigh + cap_cmim low-pass <------------------------------------+   offset_loop
   iref (100 uA at tt, PTAT over rsil) --- bias_tree --- vbn --- every tail
```

## Blocks

Each block is one flat subcircuit in its own file, with the reason for each size beside the device.

| File | Subcircuit | Contents |
|---|---|---|
| circuits/cascade.sp | cascade | seven stages with rsil loads and tails, three active-feedback pairs, neutralisation on every stage; every stage output is a port |
| circuits/offset_loop.sp | offset_loop | 1 MOhm rhigh per side with a 3.3 pF floating cap_cmim, rsil-degenerated Gm pair with two tails |
| circuits/bias_tree.sp | bias_tree | reference device of four tail fingers with an rsil level shift, rhigh and cap_cmim filter on vbn |
| circuits/cml_output.sp | cml_output | NMOS pair with 500 ohm rsil loads and a 0.6 mA tail |
| circuits/fustap.sp | fustap, fustap_core | wiring of the four blocks, estimated wire loads inside the cascade and on the routes between blocks |

The estimated wire loads are split in two subcircuits. wires_cascade holds the loads inside the cascade cell and is removed when the cascade is drawn and extracted. wires_route holds the routes between blocks (input pins, o1 to the offset loop, o7 to the output stage and the offset loop, output pins) and stays until the top-level routing is extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC coupled, common mode vdd - 0.25 V within 50 mV |
| outp, outn | output | CML output, about 600 mV differential peak-to-peak into 40 fF per side |
| iref | input | reference current, 100 uA at tt, sunk by the bias tree |
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | substrate and ground |

## Results

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire loads) in the sign-off run `signoff run signoff/fustap.toml`, which CI makes on every landing. No block is drawn yet, so nothing is from an extracted layout. Worst is over the five corners tt, ss_hot, ss_cold, ss_cold_rlow and ff_cold; the offset is three sample standard deviations of 50 fixed-seed mismatch samples at tt.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Differential gain at 100 MHz | at least 30 dB | 35.4 dB | 30.6 dB | ss_cold_rlow |
| Bandwidth into 2 x 40 fF | at least 1.8 GHz | 2.25 GHz | 1.91 GHz | ss_hot |
| Input capacitance per side at 1 GHz | at most 100 fF | 87.8 fF | 93.7 fF | ff_cold |
| Eye height, 20 mVpp PRBS7 at 2.5 Gb/s | at least 350 mV | 654 mV | 491 mV | ss_cold_rlow |
| Input-referred noise at 1 GHz | at most 4 nV/rtHz | 3.25 nV/rtHz | 3.78 nV/rtHz | ss_hot |
| Residual input offset, 3 sigma | within 3 mV | -1.67 mV to 1.40 mV | | tt samples |
| Supply power with iref | at most 11 mW | 6.97 mW | | tt |
| PRBS7 bit errors | 0 | 0 | 0 | every corner |
| Offset loop phase margin | at least 60 deg | 96.6 deg | 95.2 deg | ss_hot |
| Peaking with feedback pairs closed | at most 1 dB | 0.02 dB | 0.03 dB | ss_cold |
| Data-dependent jitter (stretch) | at most 0.15 UI | 0.013 UI | 0.025 UI | ss_hot |
| Lower cutoff (stretch) | at most 1 MHz | 0.19 MHz | 0.24 MHz | ff_cold |
| Model bandwidth error | at most 10 % | not built | | |

Gain, bandwidth, input capacitance, noise and eye height are also run with the input common mode at both ends of its window (vdd - 0.30 V and vdd - 0.20 V). The worst figures there are 30.4 dB, 1.90 GHz, 3.84 nV/rtHz and 488 mV with the common mode 50 mV low, and 94.6 fF with it 50 mV high.

Every binding row is met on the schematic, but four budgets of the plan are not. The gain at ss_cold_rlow is 30.6 dB against a 32 dB budget, the bandwidth at ss_hot is 1.91 GHz against 2.0 GHz, the input capacitance at ff_cold is 93.7 fF against 85 fF, and the noise at ss_hot is 3.78 nV/rtHz against 3.6 nV/rtHz. The bandwidth margin at ss_hot (6 %) is smaller than the 10 % that the layout is expected to cost, so the bandwidth row can fail once the cascade is extracted. Closing these budgets belongs to the corner work, ahead of the layout.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye is from `make` (the eye bench at tt on the schematic).

## Sizing sweep

N, h, gm/Id, Vdrop, the feedback loop gain T and the reference law come from `python3 -m fustap.sweep`, fed with gm, gds, Cgg, Cgd, Cdd and drain noise per micron of sg13_lv_nmos that `python3 -m fustap.devices` measures in ngspice at every corner (fustap/data/devices.json, generated). No point of the grid meets every budget, so the sweep takes the point with the least summed shortfall. The chosen point misses gm1 at ss_hot (5.06 mS against 6 mS) and the stage 1 tail headroom at ss_cold_rlow (0.117 V against 0.12 V). circuits/cascade.sp is drawn from this point with tail currents rounded to 25 uA fingers, and tests/test_cascade_point.py checks that the sweep still chooses it and that the netlist follows it.

| | Chosen point (sweep model) | Plain taper (sweep model) | Chosen point (schematic) |
|---|---|---|---|
| N, h | 7, 1.2 | 5, 1.2 | 7, 1.2 |
| gm/Id at tt, Vdrop at tt | 12, 0.27 V | 11.5, 0.22 V | 12, 0.27 V |
| Feedback loop gain T at tt | 1.2 | 0 | |
| Reference law | PTAT over rsil | PTAT over rsil | PTAT over rsil |
| Gain at ss_cold_rlow | 33.0 dB | 31.6 dB | 30.6 dB |
| Gain at ss_hot | 40.5 dB | 42.0 dB | 39.2 dB |
| Bandwidth at tt | 2.31 GHz | 1.56 GHz | 2.25 GHz |
| Bandwidth at ss_hot | 2.07 GHz | 1.20 GHz | 1.91 GHz |
| Input capacitance at ff_cold | 85.0 fF | 85.0 fF | 93.7 fF |
| Noise at ss_hot, 1 GHz | 3.57 nV/rtHz | 3.48 nV/rtHz | 3.78 nV/rtHz |
| Least tail headroom at ss_cold_rlow | 0.117 V | 0.105 V | |
| Cascade current at tt | 4.60 mA | 4.12 mA | |

The schematic column is from the same sign-off run as the results above. The sweep model leaves out the tail current lost where a tail's VDS falls below the reference device's. An operating-point run at ss_cold_rlow showed the tails at 0.90 to 0.92 of their finger ratio, a likely part of the gain difference there.

![(N, h) surface](doc/sweep_nh.png)

The surface is from `make sweep`.

## Running

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy, matplotlib and pytest, GNU make, and `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands on the pending list, signoff/pending, which CI prints.

On a fresh machine, from the project root:

```
make setup all     # installs the Python packages, runs the PRBS7 eye at tt and writes doc/eye_tt.png
make setup test    # installs the Python packages, runs pytest, then signoff run on every configuration, then prints the pending list
```

`make test` fails on SIGNOFF FAIL or ERROR and passes on SIGNOFF OPEN. `bash .ci/run` is what CI runs, and it ends in `make setup test`.

Other targets are `make sweep` (the sweep and its surface), `make devices` (device data, a minute of ngspice) and `make prbs` (benches/prbs7.inc, generated by fustap.prbs). While designing, `signoff sim signoff/fustap.toml BENCH --corner tt` runs one bench at one corner.

## Benches

| Bench | Figures | Method |
|---|---|---|
| ac | gain_db, bandwidth_ghz, lower_cutoff_mhz, peaking_db | AC from 100 Hz to 20 GHz, gain at 100 MHz, -3 dB points and peak against it, VDS - VDSAT of every tail printed at the operating point |
| input_cap | cin_ff | AC at 1 GHz with differential drive, Im(I)/(2 pi f V) at each input pin, the larger |
| eye | height_mv, ddj_ui, bit_errors | 20 mVpp PRBS7 at 2.5 Gb/s, second pattern period measured by fustap.eye, filter voltage printed at the start and end of that period |
| noise | input_noise_nv | .noise to the differential output, referred to the differential source, source resistors noiseless |
| offset | offset_mv | one mismatch sample, DC output offset divided by the 100 MHz gain |
| power | power_mw | transient with idle input, mean supply current including iref, times vdd |
| loop | phase_margin_deg | equal and opposite injection in series with both sense inputs of the offset loop, margin by fustap.loop |

Every bench drives the input through 50 ohm per side (25 ps edges in the eye bench), loads each output with 40 fF, takes vdd from the corner and iref from a bench reference (a PTAT behavioural voltage over a kit rsil resistor, copied by a current-controlled source, 100 uA at tt).

## Planted faults

| Patch | Fails |
|---|---|
| tests/faults/swapped_loop_drains.patch | loop_stability (the margin turns negative) |
| tests/faults/uncrossed_feedback_pair.patch | bandwidth (the pair latches, the peaking row does not see it) |

The faults of the model and of the layout come with those parts. doc/design_review.rst holds the review of the plan and doc/failures.rst the design failures met so far.
