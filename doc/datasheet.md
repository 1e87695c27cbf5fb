# pinsig datasheet

pinsig is a second-order, single-bit, discrete-time delta-sigma modulator on SKY130. Both integrators are comparator-based switched-capacitor stages with a non-linear charge source. It runs at 50 MHz, converts a 500 kHz band and sleeps between packets.

Every figure below comes from the last `signoff run` of each configuration and is tagged with what was simulated. `make datasheet` writes this file from those runs.

## Runs

| Configuration | Verdict | Commit | Report date (UTC) |
|---|---|---|---|
| signoff/pinsig.toml | OPEN | 97760a3 | 2026-12-26 03:08 |
| signoff/integrator1.toml | PASS | 97760a3 | 2026-12-26 02:02 |

We use these tags:
- extracted: in signoff/pinsig.toml the first integrator is simulated from its extracted layout (capacitance only) and every other block from its schematic with junction areas. In signoff/integrator1.toml the kit cells inside the first integrator are extracted too.
- schematic: every block from its schematic.
- model: the real-number SystemVerilog model, with parameters fitted to block simulations at the same corner.
- model against extracted: the model's input estimate compared with the same estimate on transistors.
- RTL and flow: the decimator in Icarus and through the OpenROAD flow.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow | ss | 1.71 | -40 | high |
| fast | ff | 1.89 | 85 | low |

At every corner the benches feed vmid 0.75 V, vrefp 1.15 V, vrefn 0.35 V and vcmx 0.85 V through 50 ohm, and 10 uA into ibias from a PMOS source on vdd. p1 and p2 are non-overlapping at 50 MHz, each 9.5 ns high at its 50 % points, with 0.5 ns gaps and 100 ps edges. Each gap that is wider than 0.5 ns shortens the charge margin by as much as it widens. The late_decision row is taken at a 0.4 ns gap from the fall of p1 to the rise of p2. The trip reference of each integrator, four poly units from vcmx to vmid, draws a standing current at all times, asleep too, which the vcmx source delivers and the vmid source sinks: 6.3 uA an integrator at tt, 5.9 uA at slow and 7.0 uA at fast (an ngspice operating point of the four units with each corner's models). The sleep_current row counts the vdd pin alone.

## Rows of signoff/pinsig.toml

From signoff/pinsig.toml at commit 97760a3, report of 2026-12-26 03:08 UTC. Where gives the corner, the sample or the input of the worst value.

| Row | Description | Limit | Worst | Unit | Where | Tag | Status |
|---|---|---|---|---|---|---|---|
| charge_margin | Charge phase ends before the transfer phase falls, full-scale step, extracted integrator | at least 1.5 | 2.3669 | ns | slow | extracted | met, integrator1 extracted, the other blocks from their schematics |
| charge_margin_mismatch | Charge margin under fixed-seed mismatch of detector and current source, slow corner | at least 1.5 | 2.0304 | ns | slow sample 10 | extracted | met, integrator1 extracted, the other blocks from their schematics |
| linearity | Integrator step deviation from a straight line across the input range, untrimmed, extracted | at most 0.1 | 1.4303 | %FS | slow | extracted | missed, integrator1 extracted, the other blocks from their schematics, pending |
| offset | Constant overshoot, reported as input-referred offset | no limit | 5.0423 | mV | tt | extracted | measured, integrator1 extracted, the other blocks from their schematics (stretch) |
| function_typ | Whole modulator at typical, input estimate mean(y) + (u1[N]-u1[0])/(a1 N), N = 200, after reset against the DC input, worst of -0.8, -0.4, 0, 0.4 and 0.8 | at most 0.05 | 0.016919 | FS | tt | extracted | met, integrator1 extracted, the other blocks from their schematics |
| function | Whole modulator, input estimate mean(y) + (u1[N]-u1[0])/(a1 N), N = 200, after reset against the DC input, worst of -0.8, -0.4, 0, 0.4 and 0.8 | at most 0.05 | 0.040745 | FS | fast | extracted | met, integrator1 extracted, the other blocks from their schematics |
| active_power | Active supply power of the whole modulator, worst of the five DC inputs of the function row | at most 2 | 1.7652 | mW | tt | extracted | met, integrator1 extracted, the other blocks from their schematics |
| wakeup | First-integrator steps ending over 200 ns after enable, against the steady-state step of the same DAC level | at most 1 | 1.9602 | % | slow | extracted | missed, integrator1 extracted, the other blocks from their schematics, pending |
| sleep_current | Power-down supply current with the clocks running | at most 2 | 0.69998 | uA | fast | extracted | met, integrator1 extracted, the other blocks from their schematics |
| sndr | Model SNDR in 500 kHz, -6 dBFS sine, parameters from block simulations at each corner | at least 60 | 58.61 | dB | fast | model | missed in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics, pending |
| sndr_stretch | Model SNDR stretch goal | at least 66 | 58.61 | dB | fast | model | missed in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics (stretch) |
| agreement | Model against transistors, input estimate mean(y) + (u1[N]-u1[0])/(a1 N), N = 200, after reset, worst of -0.8, -0.4, 0, 0.4 and 0.8 | at most 0.02 | 0.015157 | FS | fast | model against extracted | met, model against transistors with integrator1 extracted, the other blocks from their schematics |
| decimator_bench | Self-checking sinc3 bench, words that differ from the reference | at most 0 | 0 |  | tt | RTL | met |
| decimator_coverage | Decimated words compared by the self-checking bench | at least 100 | 321 |  | tt | RTL | met |
| decimator_reset | Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | RTL | met |
| decimator_route | Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | flow | met |
| decimator_setup_slow | Setup slack, slow library corner, 5% derate | at least 0 | 5.582 | ns | tt | flow | met |
| decimator_hold_slow | Hold slack, slow library corner, 5% derate | at least 0 | 0.75 | ns | tt | flow | met |
| decimator_setup_fast | Setup slack, fast library corner, 5% derate | at least 0 | 13.627 | ns | tt | flow | met |
| decimator_hold_fast | Hold slack, fast library corner, 5% derate | at least 0 | 0.248 | ns | tt | flow | met |
| int2_memory | Every second-integrator step against a2 u1 - b2 d, its mean offset removed, worst of the five 200-cycle runs of the agreement bench | at most 0.05 | 0.004396 | FS | fast | extracted | met, integrator1 extracted, the other blocks from their schematics |
| late_decision | First-integrator steps with d settling 0.8 ns after p1 falls at a 0.4 ns clock gap, against the same steps with d settled early | at most 0.02 | 0.01076 | FS | slow | extracted | met, integrator1 extracted, the other blocks from their schematics |
| loop_a1 | First-integrator input coefficient fitted from the transistor steps, against Cs1/Cf1 = 1/2 | at least 0.45, at most 0.55 | 0.5034 |  | fast | model | met in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics |
| loop_a2 | Second-integrator input coefficient fitted from the transistor steps, against Cs2/Cf2 = 1/4 | at least 0.225, at most 0.275 | 0.23017 |  | slow | model | met in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics |
| loop_b2 | Second-integrator feedback coefficient fitted from the transistor steps, against Cd2/Cf2 = 1/8 | at least 0.1125, at most 0.1375 | 0.12369 |  | slow | model | met in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics |

Rows that are open, with the reason recorded for each:

- linearity: on the extracted integrator1 0.91 %FS at tt, 1.43 at slow and 0.93 at fast against 0.1 (clean-clone run of commit 1bc5da1): the stop error follows the crossing slope, which changes with the length of the transfer (the tail-bias kick of review finding 33); seven recorded attempts (note int1-linearity-open), and the trip reference of note crossing-hot-offset, which held the function row at the crossings, took it from 0.61, 1.04 and 0.97
- wakeup: on the extracted integrator1 1.01 % at tt, 1.96 % at slow and 0.66 % at fast against 1 (clean-clone run of commit 1bc5da1): the steps of one DAC bit spread with the level-dependent stop error that the linearity row shows, and not with settling; recorded with the linearity attempts (note int1-linearity-open); it misses at typical too since the trip reference and wider S switch of note crossing-hot-offset (0.97, 1.51 and 0.78 % before), and three recorded attempts on the S switch's sizes failed: the two that met at typical, with 0.72 and 0.71 % at best, lost the sndr row at typical (note wakeup-switch-size)
- sndr: the model fitted on four loop runs gives 60.4 dB at tt, 58.8 dB at slow and 58.6 dB at fast against 60 (clean-clone run of commit 1bc5da1; 61.6, 58.3 and 59.3 dB before the trip reference of note crossing-hot-offset): the first integrator's crossing-error and input-sampling terms, the error that the linearity row misses, take the 4.5 dB of margin that a single-bit second-order loop leaves at OSR 50 (note model-sndr-corners); the fit on two, four and six runs and the linearity attempts of note int1-linearity-open are the recorded attempts

Other checks of the same run:

| Check | Status | Result |
|---|---|---|
| lock | pass | 0 of 2 locked files are missing or changed; 0 locked limits files of this name are not included |
| logic | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| liberty | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| arcs | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| reference | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| rebuilt | n/a | no [[rebuilt]] view is listed |
| goals | n/a | no [[goal]] has a bound |
| faults | open | caught by spec:decimator_bench: 75 (at most 0) at tt; caught by spec:sleep_current: 2.28377 uA (at most 2) at fast; 3 values from 1.2562 to 2.2838, 1 outside; caught by spec:loop_b2: 0.0622465 (at least 0.1125, at most 0.1375) at fast; 3 values from 0.062247 to 0.064734, 3 outside; spec:sndr fails without the fault too, so it can catch nothing: list pinsig:faults:cd2_half_unit as pending until it passes |

## Rows of signoff/integrator1.toml

From signoff/integrator1.toml at commit 97760a3, report of 2026-12-26 02:02 UTC. Where gives the corner, the sample or the input of the worst value.

| Row | Description | Limit | Worst | Unit | Where | Tag | Status |
|---|---|---|---|---|---|---|---|
| charge_margin | Charge phase ends before the transfer phase falls, full-scale step, extracted integrator | at least 1.5 | 2.3116 | ns | slow | extracted | met, integrator1 extracted with its kit cells |

Other checks of the same run:

| Check | Status | Result |
|---|---|---|
| lock | pass | 0 of 2 locked files are missing or changed; 0 locked limits files of this name are not included |
| drc | pass | no violation |
| lvs | pass | 198 devices and 19 ports match |
| pex | pass | 823.3 fF and 0 resistors of wiring in build/signoff/integrator1/netlists/integrator1.spice |
| lef | n/a | no block is handed over with a LEF |
| rebuilt | n/a | no [[rebuilt]] view is listed |
| goals | n/a | no [[goal]] has a bound |
| faults | pass | caught by lvs:integrator1: 90 nets in the layout, 89 in the schematic; unmatched nets of the layout: net@(13.4,-5.05) (1 cap_mim_m3_1 top plate, 3 nfet_01v8_lvt source/drain, 1 pfet_01v8_lvt gate, 3 pfet_01v8_lvt source/drain), vx@(20,-23) (1 pfet_01v8_lvt gate); unmatched nets of the schematic: vx (1 cap_mim_m3_1 top plate, 3 nfet_01v8_lvt source/drain, 2 pfet_01v8_lvt gate, 3 pfet_01v8_lvt source/drain) |

Other figures of the same run:

| Figure | Value |
|---|---|
| integrator1.area_um2 | 6109.47 |
| integrator1.wiring_fF | 823.349 |

## Whole modulator at each input

The agreement bench runs the whole modulator on transistors for 200 cycles from reset at each DC input, and the fitted model at the same input. The function, active_power, agreement and int2_memory rows take the worst of the five. From the agreement run folders of signoff/pinsig.toml at commit 97760a3, report of 2026-12-26 03:08 UTC.

| Corner | Input (FS) | Transistor estimate | Model estimate | dc_error (FS) | estimate_error (FS) | power_mw | int2_step_error (FS) |
|---|---|---|---|---|---|---|---|
| fast | -0.8 | -0.7593 | -0.7488 | 0.0407 | 0.0104 | 1.9337 | 0.0043 |
| fast | -0.4 | -0.3627 | -0.3511 | 0.0373 | 0.0116 | 1.9506 | 0.0044 |
| fast | 0 | 0.0349 | 0.0478 | 0.0349 | 0.0129 | 1.9627 | 0.0041 |
| fast | 0.4 | 0.4309 | 0.4461 | 0.0309 | 0.0152 | 1.9708 | 0.0042 |
| fast | 0.8 | 0.8266 | 0.8415 | 0.0266 | 0.0149 | 1.9831 | 0.0042 |
| slow | -0.8 | -0.8100 | -0.8094 | 0.0100 | 0.0006 | 1.2451 | 0.0022 |
| slow | -0.4 | -0.4135 | -0.4158 | 0.0135 | 0.0023 | 1.2913 | 0.0024 |
| slow | 0 | -0.0175 | -0.0191 | 0.0175 | 0.0016 | 1.3167 | 0.0025 |
| slow | 0.4 | 0.3786 | 0.3768 | 0.0214 | 0.0018 | 1.3360 | 0.0027 |
| slow | 0.8 | 0.7756 | 0.7679 | 0.0244 | 0.0077 | 1.3667 | 0.0033 |
| tt | -0.8 | -0.7831 | -0.7783 | 0.0169 | 0.0048 | 1.7059 | 0.0036 |
| tt | -0.4 | -0.3866 | -0.3827 | 0.0134 | 0.0039 | 1.7270 | 0.0034 |
| tt | 0 | 0.0088 | 0.0138 | 0.0088 | 0.0050 | 1.7419 | 0.0032 |
| tt | 0.4 | 0.4052 | 0.4100 | 0.0052 | 0.0048 | 1.7533 | 0.0032 |
| tt | 0.8 | 0.8003 | 0.8036 | 0.0003 | 0.0033 | 1.7652 | 0.0033 |

## Every value

Each value of each run, as signoff recorded it in its table of values.

| Configuration | Row | Where | Value | Unit | Tag |
|---|---|---|---|---|---|
| pinsig | charge_margin | tt | 4.50466 | ns | extracted |
| pinsig | charge_margin | slow | 2.36692 | ns | extracted |
| pinsig | charge_margin | fast | 5.24146 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 1 | 2.14146 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 2 | 2.46444 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 3 | 2.44996 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 4 | 2.65808 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 5 | 2.04281 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 6 | 2.4082 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 7 | 2.30972 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 8 | 2.1698 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 9 | 2.2103 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 10 | 2.03041 | ns | extracted |
| pinsig | linearity | tt | 0.90816 | %FS | extracted |
| pinsig | linearity | slow | 1.43029 | %FS | extracted |
| pinsig | linearity | fast | 0.928831 | %FS | extracted |
| pinsig | offset | tt | 5.0423 | mV | extracted |
| pinsig | offset | slow | -7.81557 | mV | extracted |
| pinsig | offset | fast | 15.692 | mV | extracted |
| pinsig | function_typ | tt | 0.016919 | FS | extracted |
| pinsig | function | tt | 0.016919 | FS | extracted |
| pinsig | function | slow | 0.024416 | FS | extracted |
| pinsig | function | fast | 0.040745 | FS | extracted |
| pinsig | active_power | tt | 1.76525 | mW | extracted |
| pinsig | wakeup | tt | 1.00739 | % | extracted |
| pinsig | wakeup | slow | 1.96015 | % | extracted |
| pinsig | wakeup | fast | 0.661457 | % | extracted |
| pinsig | sleep_current | tt | 0.0177576 | uA | extracted |
| pinsig | sleep_current | slow | 0.00945279 | uA | extracted |
| pinsig | sleep_current | fast | 0.69998 | uA | extracted |
| pinsig | sndr | tt | 60.38 | dB | model |
| pinsig | sndr | slow | 58.81 | dB | model |
| pinsig | sndr | fast | 58.61 | dB | model |
| pinsig | sndr_stretch | tt | 60.38 | dB | model |
| pinsig | sndr_stretch | slow | 58.81 | dB | model |
| pinsig | sndr_stretch | fast | 58.61 | dB | model |
| pinsig | agreement | tt | 0.005014 | FS | model against extracted |
| pinsig | agreement | slow | 0.007713 | FS | model against extracted |
| pinsig | agreement | fast | 0.015157 | FS | model against extracted |
| pinsig | decimator_bench | tt | 0 |  | RTL |
| pinsig | decimator_coverage | tt | 321 |  | RTL |
| pinsig | decimator_reset | tt | 0 |  | RTL |
| pinsig | decimator_route | tt | 0 |  | flow |
| pinsig | decimator_setup_slow | tt | 5.582 | ns | flow |
| pinsig | decimator_hold_slow | tt | 0.75 | ns | flow |
| pinsig | decimator_setup_fast | tt | 13.627 | ns | flow |
| pinsig | decimator_hold_fast | tt | 0.248 | ns | flow |
| pinsig | int2_memory | tt | 0.003559 | FS | extracted |
| pinsig | int2_memory | slow | 0.003332 | FS | extracted |
| pinsig | int2_memory | fast | 0.004396 | FS | extracted |
| pinsig | late_decision | slow | 0.01076 | FS | extracted |
| pinsig | loop_a1 | tt | 0.502884 |  | model |
| pinsig | loop_a1 | slow | 0.50185 |  | model |
| pinsig | loop_a1 | fast | 0.503398 |  | model |
| pinsig | loop_a2 | tt | 0.249055 |  | model |
| pinsig | loop_a2 | slow | 0.230172 |  | model |
| pinsig | loop_a2 | fast | 0.257792 |  | model |
| pinsig | loop_b2 | tt | 0.125526 |  | model |
| pinsig | loop_b2 | slow | 0.123689 |  | model |
| pinsig | loop_b2 | fast | 0.125593 |  | model |
| integrator1 | charge_margin | tt | 4.44922 | ns | extracted |
| integrator1 | charge_margin | slow | 2.31156 | ns | extracted |
| integrator1 | charge_margin | fast | 5.20466 | ns | extracted |

## Plots

Model output spectrum at the corner of the lowest SNDR (fast), 2^16 bits with a Hann window, from the sndr run folder of signoff/pinsig.toml at commit 97760a3, report of 2026-12-26 03:08 UTC. Tag: model.

![Model spectrum](datasheet_spectrum.png)

First-integrator step deviation from the straight line across the input range, at tt, slow, fast, from the int1_linearity run folders of signoff/pinsig.toml at commit 97760a3, report of 2026-12-26 03:08 UTC. The dashed lines are the limit. Tag: extracted.

![Step deviation](datasheet_linearity.png)

First-integrator steps after enable against the steady-state step of the same DAC bit, at tt, slow, fast, from the wakeup run folders of signoff/pinsig.toml at commit 97760a3, report of 2026-12-26 03:08 UTC. Steps that end after the vertical line must stay within the dashed lines. Tag: extracted.

![Wake-up steps](datasheet_wakeup.png)

The drawn first integrator (layout picture, not a simulation):

![integrator1 layout](layout_integrator1.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so no transistor figure above contains noise. The model adds sampled kT/C noise and the detector noise at each virtual ground. The detector noise is an estimate from a .noise analysis, not a simulation of the clocked circuit.

The figures that the fit printed in each sndr run (fit_detector1_uv and fit_detector2_uv in uV rms at each virtual ground, the others in units of the reference, rms):

| Run | fit_detector1_uv | fit_detector2_uv | fit_noise_detector1 | fit_noise_detector2 | fit_noise_ktc1 | fit_noise_ktc2 |
|---|---|---|---|---|---|---|
| fast | 418.4 | 414.5 | 0.001046 | 0.001036 | 0.0004972 | 0.0007032 |
| slow | 172.2 | 171.5 | 0.0004304 | 0.0004287 | 0.0004012 | 0.0005674 |
| tt | 269.2 | 267.6 | 0.000673 | 0.0006691 | 0.0004552 | 0.0006437 |

## Model parameters

The parameters that the fit left in each sndr run folder, in units of the reference. Tag: model.

| Parameter | tt | slow | fast |
|---|---|---|---|
| A1 | 0.502884 | 0.50185 | 0.503398 |
| OFF1 | 0.00812457 | -0.00736212 | 0.0249128 |
| CROSS1_C1 | -0.00905868 | -0.00718789 | -0.00324751 |
| CROSS1_C2 | -0.00376507 | -0.00101806 | -0.00676587 |
| CROSS1_C3 | 0.00358537 | 0.000702785 | 0.00204906 |
| SAMPLE1_C2 | -0.000404868 | -0.00267788 | 0.000300675 |
| SAMPLE1_C3 | -0.00528196 | -0.0106512 | -0.00589443 |
| U1_LOW | -1.90536 | -1.88106 | -1.94539 |
| U1_HIGH | 2.26267 | 2.10078 | 2.92062 |
| A2 | 0.249055 | 0.230172 | 0.257792 |
| B2 | 0.125526 | 0.123689 | 0.125593 |
| OFF2 | -0.0225849 | -0.0688903 | -0.000563383 |
| CROSS2_C1 | 0.000383404 | 0.0148217 | -0.00323752 |
| CROSS2_C2 | 1.02701e-05 | 0.0122945 | -0.00403748 |
| CROSS2_C3 | 6.0533e-06 | -0.00346841 | 0.00515815 |
| U2_LOW | -1.5898 | -1.44786 | -1.63484 |
| U2_HIGH | 1.72702 | 1.31919 | 1.8184 |
| LATCH_OFFSET | 0 | 0 | 0 |
| NOISE_KTC1 | 0.000455193 | 0.000401185 | 0.000497232 |
| NOISE_DETECTOR1 | 0.000673042 | 0.000430385 | 0.00104598 |
| NOISE_KTC2 | 0.00064374 | 0.000567361 | 0.000703192 |
| NOISE_DETECTOR2 | 0.000669068 | 0.000428712 | 0.00103615 |

## Not simulated

- Noise on transistors, for the reason above.
- The second integrator, the latch, the bias and the control on their layouts. Only the first integrator is drawn.
- The decimator on transistors or together with the modulator. It is run at register level and through the flow alone.
- A long spectrum on transistors. The SNDR rows are from the model, which the agreement row compares with the transistors on the input estimate.
- Mismatch, except in the rows that list samples.
- The crossings of the corners and the overload run. They are separate make targets with their own records (doc/crossings.md and doc/overload.md) and are not part of these runs.
