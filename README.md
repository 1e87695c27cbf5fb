# pinsig

pinsig is a second-order, single-bit, discrete-time delta-sigma modulator IP for SKY130. It runs at 50 MHz and converts a 500 kHz band for the baseband ADC of a duty-cycled receiver, and it sleeps between packets. Both integrators are comparator-based switched-capacitor (CBSC) stages. Each is charged by a non-linear current source whose input PMOS has its gate on the virtual ground, so the output slows as it nears the crossing and stops when the zero-crossing detector flips. A sinc3 decimator by 25 in SystemVerilog turns the bitstream into 16-bit words at 2 MS/s (doc/decimator.md).

## Block diagram

```
        +------------- d selects vrefp / vrefn -------------+------------------+
        v                                                    v                  |
 vin -> SAMPLER1 (Cs1) -S1-> Vx1 -> ZCD1 -> INT_CTRL1   SAMPLER2 (Cs2, Cd2)      |
                    Cf1 |                                -S2-> Vx2 -> ZCD2 -> INT_CTRL2
                        +-- ISRC1 --> u1 --(S1)--> Cs2       Cf2 |              |
                                                                 +-- ISRC2 --> u2 -> LATCH -> d -> dout
 bench: vcmx, vmid, vrefp, vrefn, ibias, p1, p2        CTRL: en synchroniser, clock gating, reset, overload reset
```

With d = sgn(u2), in units of the 0.4 V reference about vmid, the loop is u1 += a1 (x - d) and u2 += a2 u1 - b2 d, with a1 = 1/2, a2 = 1/4 and b2 = 1/8. INT1 samples vin in p1 and transfers in p2. INT2 samples u1 through INT1's S switches in p2 and transfers in p1, and the latch decides when p1 falls.

| Cell | Source | Contents |
|---|---|---|
| sampler1 | xschem/sampler1.sch | Cs1 = 250 fF, lvt transmission-gate input, DAC and S switches |
| sampler2 | xschem/sampler2.sch | Cs2 = 125 fF, Cd2 = 62.5 fF from 62.5 fF units, switches |
| isrc | xschem/isrc.sch | non-linear charge source (doc/isrc.md) |
| zcd | xschem/zcd.sch | lvt PMOS pair with positive-feedback load, diff-to-single stage, buffer, tail switch |
| int_ctrl | xschem/int_ctrl.sch | preset, charge enable, detector enable, preset and reset switches, overload flags |
| latch | xschem/latch.sch | StrongARM with an SR latch of hd NAND gates |
| bias | xschem/bias.sch | ibias mirror with sleep switch, four 10 uA lines, reference decoupling |
| ctrl | xschem/ctrl.sch | clock gating by en, en synchroniser, wake-up and overload reset |
| integrator1, integrator2 | spice/integrator1.spice, spice/integrator2.spice | sampler, detector, source, control and Cf (500 fF each) |
| pinsig | spice/pinsig.spice | top cell |

## Results

The first integrator is drawn (doc/layout.md), and signoff/pinsig.toml simulates its extracted netlist (capacitance only) in every bench, with the other blocks from their schematics with junction areas. The model is not built, so no figure is from the model. Rows that are not met stand in signoff/pending with their reasons, and CI prints that list after every run.

| Row | Bench, figure | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typ | modulator, dc_error (FS), five inputs | at most 0.05 | 0.009 to 0.024 | | | extracted integrator1 | met |
| function | modulator, dc_error (FS), five inputs | at most 0.05 | 0.009 to 0.024 | 0.016 to 0.024 | 0.002 to 0.017 | extracted integrator1 | met |
| active_power | modulator, power_mw (mW), five inputs | at most 2 | 1.70 to 1.77 | | | extracted integrator1 | met |
| sleep_current | sleep, idd_ua (uA) | at most 2 | 0.0178 | 0.00945 | 0.70 | extracted integrator1 | met |
| charge_margin | int1_step, charge_margin_ns (ns) | at least 1.5 | 4.59 | 2.16 | 5.39 | extracted integrator1 | met |
| charge_margin_mismatch | int1_step, 10 fixed seeds (ns) | at least 1.5 |  | 1.70 to 2.74 |  | extracted integrator1 | met |
| linearity | int1_linearity, inl_pct (%FS) | at most 0.1 | 0.61 | 1.04 | 0.97 | extracted integrator1 | pending |
| offset | int1_linearity, offset_mv (mV) | reported | -5.9 | -10.7 | -1.8 | extracted integrator1 | stretch |
| wakeup | wakeup, step_error_pct (%) | at most 1 | 0.97 | 1.51 | 0.78 | extracted integrator1 | pending |
| int2_memory (own row) | modulator, int2_step_error (FS), five inputs | at most 0.05 | 0.0029 to 0.0039 | 0.0017 to 0.0028 | 0.0037 to 0.0047 | extracted integrator1 | met |
| charge_margin, integrator1 configuration | int1_step, charge_margin_ns (ns), every kit cell extracted too | at least 1.5 | 4.54 | 2.09 | 5.36 | extracted integrator1 | met |
| sndr, sndr_stretch, agreement | model | | | | | none | not built |
| decimator_bench, decimator_coverage, decimator_reset | decimator: failures, words_checked, unknown_outputs | 0, at least 100, 0 | 0, 321, 0 | | | RTL in Icarus | met |
| decimator_route and the four slack rows | decimator_flow: drc_violations, setup and hold slack (ns) at ss_100C_1v60 and ff_n40C_1v95, 5% derate | 0, at least 0 | 0 violations, setup 5.582 and 13.627, hold 0.750 and 0.248 | | | routed decimator | met |

All figures are from the clean-clone run of .ci/run on commit dbd319c (`make test`: pytest, then `signoff run` on signoff/integrator1.toml and signoff/pinsig.toml), which ended SIGNOFF PASS for integrator1 and SIGNOFF OPEN for pinsig. SIGNOFF OPEN is not a sign-off. The last row is the configuration of kind analog, in which the kit's hd cells inside integrator1 are also simulated from their extracted layouts, which is why it differs a little from the charge_margin row above it. The slow corner is ss, 1.71 V, -40 C with the passives high, and the fast corner ff, 1.89 V, 85 C with the passives low. The crossings outside CI are in doc/crossings.md and the overload run in doc/overload.md. The decimator rows are not from that run but from `make decimator` and `make decimator-flow` on commit 72e6a9a (doc/decimator.md).

The benches are the decks in bench/ (int1_step, int1_linearity, modulator, wakeup, sleep). Each feeds clocks, input and references through 50 ohm with 100 ps edges, uses the bias block and loads each block with its next stage. Python in meas/ reads the raw files where a deck's meas lines can't do the job.

## Stability and start-up

No block has a feedback amplifier or a self-biased loop, so no stability or start-up bench applies. The bias block is a plain mirror of the bench's ibias with sleep switches. In the charge source the self-cascodes of the output mirror have their gates on the mirror's own gate node and need no bias line, and the standing current comes from the same ibias mirror. The detector's positive-feedback load makes it a comparator that is reset by its enable every cycle, not a loop that must settle to an operating point.

## CPU time

Each bench's CPU time at typical, one ngspice thread, read from the run folders of the clean-clone run on commit dbd319c (from the start of the deck to the end of its log, with eight runs sharing the eight cores):

| Bench | Runs at tt | CPU time at tt (s) | Options |
|---|---|---|---|
| int1_step | 1 | 89 | KLU, reltol=1e-4 |
| int1_linearity | 1 | 602 | KLU, reltol=1e-4, with the calibration run of Vx1 |
| modulator | 5 inputs | 253 to 294 each | KLU |
| wakeup | 1 | 327 | KLU, reltol=1e-4, with the calibration run of Vx1 |
| sleep | 1 | 25 | KLU |
| int1_step, integrator1 configuration | 1 | 50 | KLU, reltol=1e-4 |

The whole clean-clone run took 19 minutes 28 seconds on 8 cores and 7,980 CPU-seconds (133 CPU-minutes, from `/usr/bin/time` around .ci/run), of which the modulator bench's fifteen runs are about half. A machine with two cores would need a little over an hour. The first cut's clean-clone run took 39.5 minutes and 277 CPU-minutes with the schematic alone. The decimator's testbench takes 0.3 s and its flow 225 CPU-seconds (146 s on two threads), which the clean-clone figures above do not include. The accuracy of each bench is shown in the note bench-accuracy and the cost of the modulator bench in the note modulator-cpu-time.

## Tools

The project needs:
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice and xschem, with the SKY130 PDK under PDK_ROOT.
- Magic, netgen and KLayout (with its Python module) for the layout.
- Python 3 with numpy and pytest (installed into build/venv by .ci/run).
- matplotlib for the plots of `make datasheet` and `make sndr`. .ci/run does not install it, because CI draws no plot.
- GNU make.
- Icarus Verilog for the decimator testbench, and Yosys, OpenROAD and the OpenROAD flow scripts (FLOW_HOME, /opt/orfs/flow by default) for its flow.

## Use

| Command | Does |
|---|---|
| `make typ` | netlists the schematics and runs the whole modulator on transistors at typical, at the five DC inputs of the function row |
| `make corners` | the same at the slow and fast corners, and the first-integrator step with fixed-seed mismatch at slow |
| `make test` | pytest on the measurement code, draws the GDS, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make stimulus` | rewrites the committed PWL stimulus of the first-integrator benches |
| `make layout` | draws integrator1 (build/layout/integrator1.gds), runs `signoff run signoff/integrator1.toml`, then int1_step and int1_linearity at typical on the extracted integrator1 |
| `make layout-gds` | only draws the GDS; `make test` does this before sign-off |
| `make decimator` | compiles and runs the decimator's self-checking testbench in Icarus |
| `make decimator-flow` | runs the decimator through the stock OpenROAD flow and prints its routing violations and slack |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `signoff run` of signoff/pinsig.toml and signoff/integrator1.toml, and fails if either report is missing or a tracked source has changed since |
| `make model CORNER=tt` | fits the loop model's parameters from block simulations at one corner into build/model/CORNER/params.svh (doc/model.md) |
| `make sndr CORNER=tt` | runs the sndr bench at one corner (fit, then 2^16 cycles of the model) and draws the spectrum into build/sndr/CORNER/spectrum.png |
| `make overload` | the overload run on transistors at slow and fast (doc/overload.md) |
| `make overload-model` | fits the model at slow and fast and runs it on the overload run's input sequence |
| `make crossings` | each block's shortest bench at the corner crossings outside CI (doc/crossings.md) |

.ci/run installs what it needs and runs `make test` from a clean clone.

## Documents

- doc/design_review.rst, the review table with the test or run that covers each finding
- doc/isrc.md, the charge source
- doc/layout.md, the layout of the first integrator
- doc/crossings.md, the crossings of corners run outside CI
- doc/overload.md, the overload run
- doc/decimator.md, the sinc3 decimator, its testbench and its flow
- doc/model.md, the real-number loop model, its fit and the detector-noise estimate
- doc/datasheet.md, every figure of the last sign-off run with its tag, corner and run
- doc/notes/, one note for each design failure, with its cause and fix
