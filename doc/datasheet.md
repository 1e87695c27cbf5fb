# pinsig datasheet

pinsig is a second-order, single-bit, discrete-time delta-sigma modulator on SKY130. Both integrators are comparator-based switched-capacitor stages with a non-linear charge source. It runs at 50 MHz, converts a 500 kHz band and sleeps between packets.

Every figure below comes from the last `signoff run` of each configuration and is tagged with what was simulated. `make datasheet` writes this file from those runs.

## Runs

| Configuration | Verdict | Commit | Report date (UTC) |
|---|---|---|---|
| signoff/pinsig.toml | OPEN | fa0554b | 2026-12-25 02:50 |
| signoff/integrator1.toml | PASS | fa0554b | 2026-12-25 02:02 |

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

## Rows of signoff/pinsig.toml

From signoff/pinsig.toml at commit fa0554b, report of 2026-12-25 02:50 UTC. Where gives the corner, the sample or the input of the worst value.

| Row | Description | Limit | Worst | Unit | Where | Tag | Status |
|---|---|---|---|---|---|---|---|
| charge_margin | Charge phase ends before the transfer phase falls, full-scale step, extracted integrator | at least 1.5 | 2.1624 | ns | slow | extracted | met, integrator1 extracted, the other blocks from their schematics |
| charge_margin_mismatch | Charge margin under fixed-seed mismatch of detector and current source, slow corner | at least 1.5 | 1.6499 | ns | slow sample 3 | extracted | met, integrator1 extracted, the other blocks from their schematics |
| linearity | Integrator step deviation from a straight line across the input range, untrimmed, extracted | at most 0.1 | 1.0357 | %FS | slow | extracted | missed, integrator1 extracted, the other blocks from their schematics, pending |
| offset | Constant overshoot, reported as input-referred offset | no limit | -5.9008 | mV | tt | extracted | measured, integrator1 extracted, the other blocks from their schematics (stretch) |
| function_typ | Whole modulator at typical, input estimate mean(y) + (u1[N]-u1[0])/(a1 N), N = 200, after reset against the DC input, worst of -0.8, -0.4, 0, 0.4 and 0.8 | at most 0.05 | 0.022942 | FS | tt | extracted | met, integrator1 extracted, the other blocks from their schematics |
| function | Whole modulator, input estimate mean(y) + (u1[N]-u1[0])/(a1 N), N = 200, after reset against the DC input, worst of -0.8, -0.4, 0, 0.4 and 0.8 | at most 0.05 | 0.023409 | FS | slow | extracted | met, integrator1 extracted, the other blocks from their schematics |
| active_power | Active supply power of the whole modulator, worst of the five DC inputs of the function row | at most 2 | 1.7626 | mW | tt | extracted | met, integrator1 extracted, the other blocks from their schematics |
| wakeup | First-integrator steps ending over 200 ns after enable, against the steady-state step of the same DAC level | at most 1 | 1.5126 | % | slow | extracted | missed, integrator1 extracted, the other blocks from their schematics, pending |
| sleep_current | Power-down supply current with the clocks running | at most 2 | 0.70001 | uA | fast | extracted | met, integrator1 extracted, the other blocks from their schematics |
| sndr | Model SNDR in 500 kHz, -6 dBFS sine, parameters from block simulations at each corner | at least 60 | 58.32 | dB | slow | model | missed in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics, pending |
| sndr_stretch | Model SNDR stretch goal | at least 66 | 58.32 | dB | slow | model | missed in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics (stretch) |
| agreement | Model against transistors, input estimate mean(y) + (u1[N]-u1[0])/(a1 N), N = 200, after reset, worst of -0.8, -0.4, 0, 0.4 and 0.8 | at most 0.02 | 0.012928 | FS | fast | model against extracted | met, model against transistors with integrator1 extracted, the other blocks from their schematics |
| decimator_bench | Self-checking sinc3 bench, words that differ from the reference | at most 0 | 0 |  | tt | RTL | met |
| decimator_coverage | Decimated words compared by the self-checking bench | at least 100 | 321 |  | tt | RTL | met |
| decimator_reset | Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | RTL | met |
| decimator_route | Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | flow | met |
| decimator_setup_slow | Setup slack, slow library corner, 5% derate | at least 0 | 5.582 | ns | tt | flow | met |
| decimator_hold_slow | Hold slack, slow library corner, 5% derate | at least 0 | 0.75 | ns | tt | flow | met |
| decimator_setup_fast | Setup slack, fast library corner, 5% derate | at least 0 | 13.627 | ns | tt | flow | met |
| decimator_hold_fast | Hold slack, fast library corner, 5% derate | at least 0 | 0.248 | ns | tt | flow | met |
| int2_memory | Every second-integrator step against a2 u1 - b2 d, its mean offset removed, worst of the five 200-cycle runs of the agreement bench | at most 0.05 | 0.005221 | FS | fast | extracted | met, integrator1 extracted, the other blocks from their schematics |
| late_decision | First-integrator steps with d settling 0.8 ns after p1 falls at a 0.4 ns clock gap, against the same steps with d settled early | at most 0.02 | 0.00767 | FS | slow | extracted | met, integrator1 extracted, the other blocks from their schematics |
| loop_a1 | First-integrator input coefficient fitted from the transistor steps, against Cs1/Cf1 = 1/2 | at least 0.45, at most 0.55 | 0.50363 |  | fast | model | met in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics |
| loop_a2 | Second-integrator input coefficient fitted from the transistor steps, against Cs2/Cf2 = 1/4 | at least 0.225, at most 0.275 | 0.23442 |  | slow | model | met in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics |
| loop_b2 | Second-integrator feedback coefficient fitted from the transistor steps, against Cd2/Cf2 = 1/8 | at least 0.1125, at most 0.1375 | 0.1264 |  | fast | model | met in the model fitted at each corner to integrator1 extracted, the other blocks from their schematics |

Rows that are open, with the reason recorded for each:

- linearity: on the extracted integrator1 0.61 %FS at tt, 1.04 at slow and 0.97 at fast against 0.1: the stop error follows the crossing slope, which changes with the length of the transfer (the tail-bias kick of review finding 33); seven recorded attempts (note int1-linearity-open)
- wakeup: on the extracted integrator1 0.97 % at tt and 0.78 % at fast, but 1.51 % at slow with a calibrated Cp/Cf1 of 0.139: the steps of one DAC bit spread with the level-dependent stop error that the linearity row shows, and not with settling; recorded with the linearity attempts (note int1-linearity-open)
- sndr: the model fitted on four loop runs gives about 61.6 dB at tt but 58.3 dB at slow and 59.3 dB at fast against 60 (note model-sndr-corners): the first integrator's crossing-error and input-sampling terms, the error that the linearity row misses, take the 4.5 dB of margin that a single-bit second-order loop leaves at OSR 50; the fit on two, four and six runs and the linearity attempts of note int1-linearity-open are the recorded attempts

Other checks of the same run:

| Check | Status | Result |
|---|---|---|
| lock | n/a | there is no ../shared/lock, so nothing was compared |
| logic | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| liberty | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| arcs | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| reference | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog modulator judged by its own benches and a real-number SystemVerilog model, so it has no Liberty view |
| rebuilt | n/a | no [[rebuilt]] view is listed |
| goals | n/a | no [[goal]] has a bound |
| faults | open | caught by spec:decimator_bench: 75 (at most 0) at tt; caught by spec:sleep_current: 2.2838 uA (at most 2) at fast; 3 values from 1.2562 to 2.2838, 1 outside; caught by spec:loop_b2: 0.062717 (at least 0.1125, at most 0.1375) at fast; 3 values from 0.062717 to 0.063757, 3 outside; spec:sndr fails without the fault too, so it can catch nothing: list pinsig:faults:cd2_half_unit as pending until it passes |

## Rows of signoff/integrator1.toml

From signoff/integrator1.toml at commit fa0554b, report of 2026-12-25 02:02 UTC. Where gives the corner, the sample or the input of the worst value.

| Row | Description | Limit | Worst | Unit | Where | Tag | Status |
|---|---|---|---|---|---|---|---|
| charge_margin | Charge phase ends before the transfer phase falls, full-scale step, extracted integrator | at least 1.5 | 2.0889 | ns | slow | extracted | met, integrator1 extracted with its kit cells |

Other checks of the same run:

| Check | Status | Result |
|---|---|---|
| lock | n/a | there is no ../shared/lock, so nothing was compared |
| drc | pass | no violation |
| lvs | pass | 194 devices and 19 ports match |
| pex | pass | 810.5 fF and 0 resistors of wiring in build/signoff/integrator1/netlists/integrator1.spice |
| lef | n/a | no block is handed over with a LEF |
| rebuilt | n/a | no [[rebuilt]] view is listed |
| goals | n/a | no [[goal]] has a bound |
| faults | pass | caught by lvs:integrator1: 89 nets in the layout, 88 in the schematic; unmatched nets of the layout: net@(13.4,-5.05) (1 cap_mim_m3_1 top plate, 3 nfet_01v8_lvt source/drain, 1 pfet_01v8_lvt gate, 3 pfet_01v8_lvt source/drain), vx@(20,-23) (1 pfet_01v8_lvt gate); unmatched nets of the schematic: vx (1 cap_mim_m3_1 top plate, 3 nfet_01v8_lvt source/drain, 2 pfet_01v8_lvt gate, 3 pfet_01v8_lvt source/drain) |

Other figures of the same run:

| Figure | Value |
|---|---|
| integrator1.area_um2 | 6109.47 |
| integrator1.wiring_fF | 810.542 |

## Whole modulator at each input

The agreement bench runs the whole modulator on transistors for 200 cycles from reset at each DC input, and the fitted model at the same input. The function, active_power, agreement and int2_memory rows take the worst of the five. From the agreement run folders of signoff/pinsig.toml at commit fa0554b, report of 2026-12-25 02:50 UTC.

| Corner | Input (FS) | Transistor estimate | Model estimate | dc_error (FS) | estimate_error (FS) | power_mw | int2_step_error (FS) |
|---|---|---|---|---|---|---|---|
| fast | -0.8 | -0.8028 | -0.7898 | 0.0028 | 0.0129 | 1.9185 | 0.0052 |
| fast | -0.4 | -0.4049 | -0.3956 | 0.0049 | 0.0094 | 1.9406 | 0.0048 |
| fast | 0 | -0.0081 | 0.0014 | 0.0081 | 0.0095 | 1.9515 | 0.0049 |
| fast | 0.4 | 0.3882 | 0.3990 | 0.0118 | 0.0108 | 1.9610 | 0.0049 |
| fast | 0.8 | 0.7839 | 0.7943 | 0.0161 | 0.0104 | 1.9710 | 0.0043 |
| slow | -0.8 | -0.8162 | -0.8174 | 0.0162 | 0.0012 | 1.2355 | 0.0024 |
| slow | -0.4 | -0.4183 | -0.4211 | 0.0183 | 0.0028 | 1.2757 | 0.0027 |
| slow | 0 | -0.0199 | -0.0225 | 0.0199 | 0.0026 | 1.3014 | 0.0024 |
| slow | 0.4 | 0.3778 | 0.3750 | 0.0222 | 0.0029 | 1.3214 | 0.0027 |
| slow | 0.8 | 0.7766 | 0.7679 | 0.0234 | 0.0087 | 1.3459 | 0.0024 |
| tt | -0.8 | -0.8091 | -0.8034 | 0.0091 | 0.0057 | 1.7046 | 0.0041 |
| tt | -0.4 | -0.4127 | -0.4092 | 0.0127 | 0.0034 | 1.7265 | 0.0038 |
| tt | 0 | -0.0152 | -0.0118 | 0.0152 | 0.0034 | 1.7421 | 0.0033 |
| tt | 0.4 | 0.3805 | 0.3858 | 0.0195 | 0.0053 | 1.7515 | 0.0033 |
| tt | 0.8 | 0.7771 | 0.7804 | 0.0229 | 0.0033 | 1.7626 | 0.0036 |

## Every value

Each value of each run, as signoff recorded it in its table of values.

| Configuration | Row | Where | Value | Unit | Tag |
|---|---|---|---|---|---|
| pinsig | charge_margin | tt | 4.59088 | ns | extracted |
| pinsig | charge_margin | slow | 2.16243 | ns | extracted |
| pinsig | charge_margin | fast | 5.39433 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 1 | 1.92066 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 2 | 2.35872 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 3 | 1.64987 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 4 | 2.74769 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 5 | 2.29996 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 6 | 1.99486 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 7 | 2.23519 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 8 | 2.14141 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 9 | 1.91967 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 10 | 2.38596 | ns | extracted |
| pinsig | linearity | tt | 0.613416 | %FS | extracted |
| pinsig | linearity | slow | 1.03568 | %FS | extracted |
| pinsig | linearity | fast | 0.967124 | %FS | extracted |
| pinsig | offset | tt | -5.9008 | mV | extracted |
| pinsig | offset | slow | -10.5223 | mV | extracted |
| pinsig | offset | fast | -1.7355 | mV | extracted |
| pinsig | function_typ | tt | 0.022942 | FS | extracted |
| pinsig | function | tt | 0.022942 | FS | extracted |
| pinsig | function | slow | 0.023409 | FS | extracted |
| pinsig | function | fast | 0.016074 | FS | extracted |
| pinsig | active_power | tt | 1.76255 | mW | extracted |
| pinsig | wakeup | tt | 0.965024 | % | extracted |
| pinsig | wakeup | slow | 1.51257 | % | extracted |
| pinsig | wakeup | fast | 0.783172 | % | extracted |
| pinsig | sleep_current | tt | 0.0177747 | uA | extracted |
| pinsig | sleep_current | slow | 0.00945473 | uA | extracted |
| pinsig | sleep_current | fast | 0.700009 | uA | extracted |
| pinsig | sndr | tt | 61.64 | dB | model |
| pinsig | sndr | slow | 58.32 | dB | model |
| pinsig | sndr | fast | 59.32 | dB | model |
| pinsig | sndr_stretch | tt | 61.64 | dB | model |
| pinsig | sndr_stretch | slow | 58.32 | dB | model |
| pinsig | sndr_stretch | fast | 59.32 | dB | model |
| pinsig | agreement | tt | 0.005691 | FS | model against extracted |
| pinsig | agreement | slow | 0.008726 | FS | model against extracted |
| pinsig | agreement | fast | 0.012928 | FS | model against extracted |
| pinsig | decimator_bench | tt | 0 |  | RTL |
| pinsig | decimator_coverage | tt | 321 |  | RTL |
| pinsig | decimator_reset | tt | 0 |  | RTL |
| pinsig | decimator_route | tt | 0 |  | flow |
| pinsig | decimator_setup_slow | tt | 5.582 | ns | flow |
| pinsig | decimator_hold_slow | tt | 0.75 | ns | flow |
| pinsig | decimator_setup_fast | tt | 13.627 | ns | flow |
| pinsig | decimator_hold_fast | tt | 0.248 | ns | flow |
| pinsig | int2_memory | tt | 0.004088 | FS | extracted |
| pinsig | int2_memory | slow | 0.002743 | FS | extracted |
| pinsig | int2_memory | fast | 0.005221 | FS | extracted |
| pinsig | late_decision | slow | 0.00767 | FS | extracted |
| pinsig | loop_a1 | tt | 0.502986 |  | model |
| pinsig | loop_a1 | slow | 0.501603 |  | model |
| pinsig | loop_a1 | fast | 0.503626 |  | model |
| pinsig | loop_a2 | tt | 0.24874 |  | model |
| pinsig | loop_a2 | slow | 0.234422 |  | model |
| pinsig | loop_a2 | fast | 0.259388 |  | model |
| pinsig | loop_b2 | tt | 0.125558 |  | model |
| pinsig | loop_b2 | slow | 0.123717 |  | model |
| pinsig | loop_b2 | fast | 0.126397 |  | model |
| integrator1 | charge_margin | tt | 4.54341 | ns | extracted |
| integrator1 | charge_margin | slow | 2.08894 | ns | extracted |
| integrator1 | charge_margin | fast | 5.35755 | ns | extracted |

## Plots

Model output spectrum at the corner of the lowest SNDR (slow), 2^16 bits with a Hann window, from the sndr run folder of signoff/pinsig.toml at commit fa0554b, report of 2026-12-25 02:50 UTC. Tag: model.

![Model spectrum](datasheet_spectrum.png)

First-integrator step deviation from the straight line across the input range, at tt, slow, fast, from the int1_linearity run folders of signoff/pinsig.toml at commit fa0554b, report of 2026-12-25 02:50 UTC. The dashed lines are the limit. Tag: extracted.

![Step deviation](datasheet_linearity.png)

First-integrator steps after enable against the steady-state step of the same DAC bit, at tt, slow, fast, from the wakeup run folders of signoff/pinsig.toml at commit fa0554b, report of 2026-12-25 02:50 UTC. Steps that end after the vertical line must stay within the dashed lines. Tag: extracted.

![Wake-up steps](datasheet_wakeup.png)

The drawn first integrator (layout picture, not a simulation):

![integrator1 layout](layout_integrator1.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so no transistor figure above contains noise. The model adds sampled kT/C noise and the detector noise at each virtual ground. The detector noise is an estimate from a .noise analysis, not a simulation of the clocked circuit.

The figures that the fit printed in each sndr run (fit_detector1_uv and fit_detector2_uv in uV rms at each virtual ground, the others in units of the reference, rms):

| Run | fit_detector1_uv | fit_detector2_uv | fit_noise_detector1 | fit_noise_detector2 | fit_noise_ktc1 | fit_noise_ktc2 |
|---|---|---|---|---|---|---|
| fast | 418.6 | 411.9 | 0.001046 | 0.00103 | 0.0004972 | 0.0007032 |
| slow | 168.2 | 167 | 0.0004204 | 0.0004176 | 0.0004012 | 0.0005674 |
| tt | 264.1 | 261.4 | 0.0006602 | 0.0006535 | 0.0004552 | 0.0006437 |

## Model parameters

The parameters that the fit left in each sndr run folder, in units of the reference. Tag: model.

| Parameter | tt | slow | fast |
|---|---|---|---|
| A1 | 0.502986 | 0.501603 | 0.503626 |
| OFF1 | -0.00509991 | -0.0106221 | 0.0019984 |
| CROSS1_C1 | -0.00495938 | -0.00326817 | -0.00703116 |
| CROSS1_C2 | -0.00203834 | -3.13532e-05 | -0.00582327 |
| CROSS1_C3 | 0.00165552 | 3.67724e-05 | 0.005467 |
| SAMPLE1_C2 | 0.000943207 | -0.00352822 | 0.0027762 |
| SAMPLE1_C3 | -0.00855059 | -0.00920782 | -0.00690042 |
| U1_LOW | -1.89948 | -1.87589 | -1.94133 |
| U1_HIGH | 2.25674 | 2.13763 | 2.90342 |
| A2 | 0.24874 | 0.234422 | 0.259388 |
| B2 | 0.125558 | 0.123717 | 0.126397 |
| OFF2 | -0.0315381 | -0.0492594 | -0.0245212 |
| CROSS2_C1 | 0.00126065 | 0.010782 | -0.0013866 |
| CROSS2_C2 | 0.000186807 | 0.00297923 | -0.00390678 |
| CROSS2_C3 | -0.00381044 | -0.00603632 | -0.000222107 |
| U2_LOW | -1.67428 | -1.37889 | -1.80075 |
| U2_HIGH | 1.69197 | 1.41983 | 1.75126 |
| LATCH_OFFSET | 0 | 0 | 0 |
| NOISE_KTC1 | 0.000455193 | 0.000401185 | 0.000497232 |
| NOISE_DETECTOR1 | 0.000660155 | 0.000420423 | 0.0010464 |
| NOISE_KTC2 | 0.00064374 | 0.000567361 | 0.000703192 |
| NOISE_DETECTOR2 | 0.000653478 | 0.00041759 | 0.00102976 |

## Not simulated

- Noise on transistors, for the reason above.
- The second integrator, the latch, the bias and the control on their layouts. Only the first integrator is drawn.
- The decimator on transistors or together with the modulator. It is run at register level and through the flow alone.
- A long spectrum on transistors. The SNDR rows are from the model, which the agreement row compares with the transistors on the input estimate.
- Mismatch, except in the rows that list samples.
- The crossings of the corners and the overload run. They are separate make targets with their own records (doc/crossings.md and doc/overload.md) and are not part of these runs.
