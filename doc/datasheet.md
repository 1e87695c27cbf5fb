# pinsig datasheet

pinsig is a second-order, single-bit, discrete-time delta-sigma modulator on SKY130. Both integrators are comparator-based switched-capacitor stages with a non-linear charge source. It runs at 50 MHz, converts a 500 kHz band and sleeps between packets.

Every figure below comes from the last `signoff run` of each configuration and is tagged with what was simulated. `make datasheet` writes this file from those runs.

## Runs

| Configuration | Verdict | Commit | Report date (UTC) |
|---|---|---|---|
| signoff/pinsig.toml | OPEN | 149cb37 | 2026-12-24 11:43 |
| signoff/integrator1.toml | PASS | 149cb37 | 2026-12-24 10:46 |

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

From signoff/pinsig.toml at commit 149cb37, report of 2026-12-24 11:43 UTC. Where gives the corner, the sample or the input of the worst value.

| Row | Description | Limit | Worst | Unit | Where | Tag | Status |
|---|---|---|---|---|---|---|---|
| charge_margin | Charge phase ends before the transfer phase falls, full-scale step, extracted integrator | at least 1.5 | 2.1614 | ns | slow | extracted | met on the schematic |
| charge_margin_mismatch | Charge margin under fixed-seed mismatch of detector and current source, slow corner | at least 1.5 | 1.7021 | ns | slow sample 8 | extracted | met on the schematic |
| linearity | Integrator step deviation from a straight line across the input range, untrimmed, extracted | at most 0.1 | 1.0391 | %FS | slow | extracted | missed on the schematic |
| offset | Constant overshoot, reported as input-referred offset | no limit | -5.8984 | mV | tt | extracted | measured on the schematic (stretch) |
| function_typ | Whole modulator at typical, input estimate mean(y) + (u1[N]-u1[0])/(a1 N) after reset against the DC input | at most 0.05 | 0.023053 | FS | tt xin=0.8 | extracted | met on the schematic |
| function | Whole modulator, input estimate mean(y) + (u1[N]-u1[0])/(a1 N) after reset against the DC input | at most 0.05 | 0.023881 | FS | slow xin=0.8 | extracted | met on the schematic |
| active_power | Active supply power of the whole modulator | at most 2 | 1.7646 | mW | tt xin=0.8 | extracted | met on the schematic |
| wakeup | First-integrator steps ending over 200 ns after enable, against the steady-state step of the same DAC level | at most 1 | 1.5126 | % | slow | extracted | missed on the schematic |
| sleep_current | Power-down supply current with the clocks running | at most 2 | 0.70001 | uA | fast | extracted | met on the schematic |
| sndr | Model SNDR in 500 kHz, -6 dBFS sine, parameters from block simulations at each corner | at least 60 | 58.32 | dB | slow | model | missed on the schematic |
| sndr_stretch | Model SNDR stretch goal | at least 66 | 58.32 | dB | slow | model | missed on the schematic (stretch) |
| agreement | Model against transistors, input estimate mean(y) + (u1[N]-u1[0])/(a1 N), N = 200, after reset | at most 0.02 | 0.012928 | FS | fast xin=-0.8 | model against extracted | met on the schematic |
| decimator_bench | Self-checking sinc3 bench, words that differ from the reference | at most 0 | 0 |  | tt | RTL | met |
| decimator_coverage | Decimated words compared by the self-checking bench | at least 100 | 321 |  | tt | RTL | met |
| decimator_reset | Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | RTL | met |
| decimator_route | Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | flow | met |
| decimator_setup_slow | Setup slack, slow library corner, 5% derate | at least 0 | 5.582 | ns | tt | flow | met |
| decimator_hold_slow | Hold slack, slow library corner, 5% derate | at least 0 | 0.75 | ns | tt | flow | met |
| decimator_setup_fast | Setup slack, fast library corner, 5% derate | at least 0 | 13.627 | ns | tt | flow | met |
| decimator_hold_fast | Hold slack, fast library corner, 5% derate | at least 0 | 0.248 | ns | tt | flow | met |
| int2_memory | Every second-integrator step against a2 u1 - b2 d, its mean offset removed | at most 0.05 | 0.004607 | FS | fast xin=0.0 | extracted | met on the schematic |
| late_decision | First-integrator steps with d settling 0.8 ns after p1 falls at a 0.4 ns clock gap, against the same steps with d settled early | at most 0.02 | 0.00862 | FS | slow | extracted | met on the schematic |
| loop_a1 | First-integrator input coefficient fitted from the transistor steps, against Cs1/Cf1 = 1/2 | at least 0.45, at most 0.55 | 0.50363 |  | fast | model | met on the schematic |
| loop_a2 | Second-integrator input coefficient fitted from the transistor steps, against Cs2/Cf2 = 1/4 | at least 0.225, at most 0.275 | 0.23442 |  | slow | model | met on the schematic |
| loop_b2 | Second-integrator feedback coefficient fitted from the transistor steps, against Cd2/Cf2 = 1/8 | at least 0.1125, at most 0.1375 | 0.1264 |  | fast | model | met on the schematic |

Rows that are open, with the reason recorded for each:

- linearity: on the extracted integrator1 0.61 %FS at tt, 1.04 at slow and 0.97 at fast against 0.1: the stop error follows the crossing slope, which changes with the length of the transfer (the tail-bias kick of review finding 33); seven recorded attempts (note int1-linearity-open)
- wakeup: on the extracted integrator1 0.97 % at tt and 0.78 % at fast, but 1.51 % at slow with a calibrated Cp/Cf1 of 0.139: the steps of one DAC bit spread with the level-dependent stop error that the linearity row shows, and not with settling; recorded with the linearity attempts (note int1-linearity-open)
- sndr: the model fitted on four loop runs gives about 61.6 dB at tt but 58.3 dB at slow and 59.3 dB at fast against 60 (note model-sndr-corners): the first integrator's crossing-error and input-sampling terms, the error that the linearity row misses, take the 4.5 dB of margin that a single-bit second-order loop leaves at OSR 50; the fit on two, four and six runs and the linearity attempts of note int1-linearity-open are the recorded attempts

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
| faults | open | caught by spec:decimator_bench: 75 (at most 0) at tt; caught by spec:sleep_current: 2.2838 uA (at most 2) at fast; 3 values from 1.2562 to 2.2838, 1 outside; caught by spec:loop_b2: 0.062717 (at least 0.1125, at most 0.1375) at fast; 3 values from 0.062717 to 0.063757, 3 outside; spec:sndr fails without the fault too, so it can catch nothing: list pinsig:faults:cd2_half_unit as pending until it passes |

## Rows of signoff/integrator1.toml

From signoff/integrator1.toml at commit 149cb37, report of 2026-12-24 10:46 UTC. Where gives the corner, the sample or the input of the worst value.

| Row | Description | Limit | Worst | Unit | Where | Tag | Status |
|---|---|---|---|---|---|---|---|
| charge_margin | Charge phase ends before the transfer phase falls, full-scale step, extracted integrator | at least 1.5 | 2.0901 | ns | slow | extracted | met |

Other checks of the same run:

| Check | Status | Result |
|---|---|---|
| lock | pass | 0 of 2 locked files are missing or changed; 0 locked limits files of this name are not included |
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

## Every value

Each value of each run, as signoff recorded it in its table of values.

| Configuration | Row | Where | Value | Unit | Tag |
|---|---|---|---|---|---|
| pinsig | charge_margin | tt | 4.5912 | ns | extracted |
| pinsig | charge_margin | slow | 2.1614 | ns | extracted |
| pinsig | charge_margin | fast | 5.3949 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 1 | 2.0347 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 2 | 2.7419 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 3 | 1.7914 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 4 | 1.8441 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 5 | 2.0518 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 6 | 2.1068 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 7 | 1.8145 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 8 | 1.7021 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 9 | 2.1401 | ns | extracted |
| pinsig | charge_margin_mismatch | slow sample 10 | 2.0178 | ns | extracted |
| pinsig | linearity | tt | 0.614713 | %FS | extracted |
| pinsig | linearity | slow | 1.03906 | %FS | extracted |
| pinsig | linearity | fast | 0.969225 | %FS | extracted |
| pinsig | offset | tt | -5.89835 | mV | extracted |
| pinsig | offset | slow | -10.6599 | mV | extracted |
| pinsig | offset | fast | -1.75959 | mV | extracted |
| pinsig | function_typ | tt xin=-0.8 | 0.008914 | FS | extracted |
| pinsig | function_typ | tt xin=-0.4 | 0.012661 | FS | extracted |
| pinsig | function_typ | tt xin=0.0 | 0.015447 | FS | extracted |
| pinsig | function_typ | tt xin=0.4 | 0.019383 | FS | extracted |
| pinsig | function_typ | tt xin=0.8 | 0.023053 | FS | extracted |
| pinsig | function | tt xin=-0.8 | 0.008914 | FS | extracted |
| pinsig | function | tt xin=-0.4 | 0.012661 | FS | extracted |
| pinsig | function | tt xin=0.0 | 0.015447 | FS | extracted |
| pinsig | function | tt xin=0.4 | 0.019383 | FS | extracted |
| pinsig | function | tt xin=0.8 | 0.023053 | FS | extracted |
| pinsig | function | slow xin=-0.8 | 0.016108 | FS | extracted |
| pinsig | function | slow xin=-0.4 | 0.018091 | FS | extracted |
| pinsig | function | slow xin=0.0 | 0.019981 | FS | extracted |
| pinsig | function | slow xin=0.4 | 0.022107 | FS | extracted |
| pinsig | function | slow xin=0.8 | 0.023881 | FS | extracted |
| pinsig | function | fast xin=-0.8 | 0.00235 | FS | extracted |
| pinsig | function | fast xin=-0.4 | 0.005002 | FS | extracted |
| pinsig | function | fast xin=0.0 | 0.008976 | FS | extracted |
| pinsig | function | fast xin=0.4 | 0.011513 | FS | extracted |
| pinsig | function | fast xin=0.8 | 0.016325 | FS | extracted |
| pinsig | active_power | tt xin=-0.8 | 1.70476 | mW | extracted |
| pinsig | active_power | tt xin=-0.4 | 1.72632 | mW | extracted |
| pinsig | active_power | tt xin=0.0 | 1.74263 | mW | extracted |
| pinsig | active_power | tt xin=0.4 | 1.75164 | mW | extracted |
| pinsig | active_power | tt xin=0.8 | 1.76459 | mW | extracted |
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
| pinsig | agreement | tt xin=-0.8 | 0.005691 | FS | model against extracted |
| pinsig | agreement | tt xin=-0.4 | 0.003418 | FS | model against extracted |
| pinsig | agreement | tt xin=0.0 | 0.003403 | FS | model against extracted |
| pinsig | agreement | tt xin=0.4 | 0.005299 | FS | model against extracted |
| pinsig | agreement | tt xin=0.8 | 0.003336 | FS | model against extracted |
| pinsig | agreement | slow xin=-0.8 | 0.001182 | FS | model against extracted |
| pinsig | agreement | slow xin=-0.4 | 0.002849 | FS | model against extracted |
| pinsig | agreement | slow xin=0.0 | 0.002635 | FS | model against extracted |
| pinsig | agreement | slow xin=0.4 | 0.002858 | FS | model against extracted |
| pinsig | agreement | slow xin=0.8 | 0.008726 | FS | model against extracted |
| pinsig | agreement | fast xin=-0.8 | 0.012928 | FS | model against extracted |
| pinsig | agreement | fast xin=-0.4 | 0.009376 | FS | model against extracted |
| pinsig | agreement | fast xin=0.0 | 0.009536 | FS | model against extracted |
| pinsig | agreement | fast xin=0.4 | 0.010818 | FS | model against extracted |
| pinsig | agreement | fast xin=0.8 | 0.01037 | FS | model against extracted |
| pinsig | decimator_bench | tt | 0 |  | RTL |
| pinsig | decimator_coverage | tt | 321 |  | RTL |
| pinsig | decimator_reset | tt | 0 |  | RTL |
| pinsig | decimator_route | tt | 0 |  | flow |
| pinsig | decimator_setup_slow | tt | 5.582 | ns | flow |
| pinsig | decimator_hold_slow | tt | 0.75 | ns | flow |
| pinsig | decimator_setup_fast | tt | 13.627 | ns | flow |
| pinsig | decimator_hold_fast | tt | 0.248 | ns | flow |
| pinsig | int2_memory | tt xin=-0.8 | 0.004218 | FS | extracted |
| pinsig | int2_memory | tt xin=-0.4 | 0.00369 | FS | extracted |
| pinsig | int2_memory | tt xin=0.0 | 0.003442 | FS | extracted |
| pinsig | int2_memory | tt xin=0.4 | 0.003115 | FS | extracted |
| pinsig | int2_memory | tt xin=0.8 | 0.00362 | FS | extracted |
| pinsig | int2_memory | slow xin=-0.8 | 0.002269 | FS | extracted |
| pinsig | int2_memory | slow xin=-0.4 | 0.00198 | FS | extracted |
| pinsig | int2_memory | slow xin=0.0 | 0.002427 | FS | extracted |
| pinsig | int2_memory | slow xin=0.4 | 0.002462 | FS | extracted |
| pinsig | int2_memory | slow xin=0.8 | 0.002525 | FS | extracted |
| pinsig | int2_memory | fast xin=-0.8 | 0.004499 | FS | extracted |
| pinsig | int2_memory | fast xin=-0.4 | 0.00451 | FS | extracted |
| pinsig | int2_memory | fast xin=0.0 | 0.004607 | FS | extracted |
| pinsig | int2_memory | fast xin=0.4 | 0.00449 | FS | extracted |
| pinsig | int2_memory | fast xin=0.8 | 0.004057 | FS | extracted |
| pinsig | late_decision | slow | 0.00862 | FS | extracted |
| pinsig | loop_a1 | tt | 0.502986 |  | model |
| pinsig | loop_a1 | slow | 0.501603 |  | model |
| pinsig | loop_a1 | fast | 0.503626 |  | model |
| pinsig | loop_a2 | tt | 0.24874 |  | model |
| pinsig | loop_a2 | slow | 0.234422 |  | model |
| pinsig | loop_a2 | fast | 0.259388 |  | model |
| pinsig | loop_b2 | tt | 0.125558 |  | model |
| pinsig | loop_b2 | slow | 0.123717 |  | model |
| pinsig | loop_b2 | fast | 0.126397 |  | model |
| integrator1 | charge_margin | tt | 4.5429 | ns | extracted |
| integrator1 | charge_margin | slow | 2.0901 | ns | extracted |
| integrator1 | charge_margin | fast | 5.3577 | ns | extracted |

## Plots

Model output spectrum at the corner of the lowest SNDR (slow), 2^16 bits with a Hann window, from the sndr run folder of signoff/pinsig.toml at commit 149cb37, report of 2026-12-24 11:43 UTC. Tag: model.

![Model spectrum](datasheet_spectrum.png)

First-integrator step deviation from the straight line across the input range, at tt, slow, fast, from the int1_linearity run folders of signoff/pinsig.toml at commit 149cb37, report of 2026-12-24 11:43 UTC. The dashed lines are the limit. Tag: extracted.

![Step deviation](datasheet_linearity.png)

First-integrator steps after enable against the steady-state step of the same DAC bit, at tt, slow, fast, from the wakeup run folders of signoff/pinsig.toml at commit 149cb37, report of 2026-12-24 11:43 UTC. Steps that end after the vertical line must stay within the dashed lines. Tag: extracted.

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
