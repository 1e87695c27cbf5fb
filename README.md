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

The first integrator is drawn (doc/layout.md), and signoff/pinsig.toml simulates its extracted netlist (capacitance only) in every transistor bench, with the other blocks from their schematics with junction areas. The sndr and agreement benches fit the real-number model (doc/model.md) to block simulations of the same netlists at each corner, so their figures are from the model. Rows that are not met stand in signoff/pending with their reasons, and CI prints that list after every run. doc/datasheet.md holds every figure of the last run with its tag, corner and run.

| Row | Bench, figure | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typ | agreement, dc_error (FS), worst of five inputs | at most 0.05 | 0.0003 to 0.017 |  |  | extracted integrator1 | met |
| function | agreement, dc_error (FS), worst of five inputs | at most 0.05 | 0.0003 to 0.017 | 0.010 to 0.024 | 0.027 to 0.041 | extracted integrator1 | met |
| active_power | agreement, power_mw (mW), worst of five inputs | at most 2 | 1.71 to 1.77 |  |  | extracted integrator1 | met |
| sleep_current | sleep, idd_ua (uA) | at most 2 | 0.0178 | 0.00945 | 0.70 | extracted integrator1 | met |
| charge_margin | int1_step, charge_margin_ns (ns) | at least 1.5 | 4.50 | 2.37 | 5.24 | extracted integrator1 | met |
| charge_margin_mismatch | int1_step, 10 fixed seeds (ns) | at least 1.5 |  | 2.03 to 2.66 |  | extracted integrator1 | met |
| linearity | int1_linearity, inl_pct (%FS) | at most 0.1 | 0.91 | 1.43 | 0.93 | extracted integrator1 | pending |
| offset | int1_linearity, offset_mv (mV) | reported | 5.0 | -7.8 | 15.7 | extracted integrator1 | stretch, reported |
| wakeup | wakeup, step_error_pct (%) | at most 1 | 1.01 | 1.96 | 0.66 | extracted integrator1 | pending |
| sndr | sndr, sndr_db (dB), -6 dBFS, 500 kHz | at least 60 | 60.38 | 58.81 | 58.61 | model fitted to extracted integrator1 | pending |
| sndr_stretch | sndr, sndr_db (dB) | at least 66 | 60.38 | 58.81 | 58.61 | model | stretch, reported |
| agreement | agreement, estimate_error (FS), worst of five inputs | at most 0.02 | 0.0033 to 0.0050 | 0.0006 to 0.0077 | 0.0104 to 0.0152 | model against extracted integrator1 | met |
| int2_memory (own row) | agreement, int2_step_error (FS), worst of five inputs | at most 0.05 | 0.0032 to 0.0036 | 0.0022 to 0.0033 | 0.0041 to 0.0044 | extracted integrator1 | met |
| late_decision (own row) | late_decision, late_step_error (FS) | at most 0.02 |  | 0.0108 |  | extracted integrator1 | met |
| loop_a1, loop_a2, loop_b2 (own rows) | sndr, fitted a1, a2 and b2 | within 10% of 1/2, 1/4 and 1/8 | 0.5029, 0.2491, 0.1255 | 0.5019, 0.2302, 0.1237 | 0.5034, 0.2578, 0.1256 | model fitted to extracted integrator1 | met |
| charge_margin, integrator1 configuration | int1_step, charge_margin_ns (ns), every kit cell extracted too | at least 1.5 | 4.45 | 2.31 | 5.20 | extracted integrator1 | met |
| decimator_bench, decimator_coverage, decimator_reset | decimator: failures, words_checked, unknown_outputs | 0, at least 100, 0 | 0, 321, 0 | | | RTL in Icarus | met |
| decimator_route and the four slack rows | decimator_flow: drc_violations, setup and hold slack (ns) at the slow and fast libraries, 5% derate | 0, at least 0 | 0 violations, setup 5.582 and 13.627, hold 0.750 and 0.248 | | | routed decimator | met |

All figures are from the clean-clone run of .ci/run on commit 97760a3, and doc/datasheet.md is from the same run. Its circuit is that of commit 1bc5da1, whose clean-clone run gave every row the same figure. It (`make test`: pytest, then `signoff run` on signoff/integrator1.toml and signoff/pinsig.toml) ended SIGNOFF PASS for integrator1 and SIGNOFF OPEN for pinsig. SIGNOFF OPEN is not a sign-off. The reasons of the open rows that doc/datasheet.md prints are those that signoff/pending held at that run, and signoff/pending now gives this run's figures. The first integrator now compares Vx1 with a 25 mV trip reference and has a wider S switch, which holds the function row at the crossings of 1.71 V, 85 C and high passives (note crossing-hot-offset). Against the clean-clone run of commit fa0554b, before that change, the function row went from 0.003 to 0.016 FS to 0.027 to 0.041 FS at fast and the charge margin at slow from 2.16 to 2.37 ns (ten seeds 1.65 to 2.75 ns before). The open rows moved: linearity from 0.61, 1.04 and 0.97 %FS to 0.91, 1.43 and 0.93 %FS at tt, slow and fast, wakeup from 0.97, 1.51 and 0.78 % to 1.01, 1.96 and 0.66 %, so it now also misses at tt by 0.01 % (three attempts on the S switch's sizes failed, note wakeup-switch-size), and the model SNDR from 61.64, 58.32 and 59.32 dB to 60.38, 58.81 and 58.61 dB. The charge_margin row of the integrator1 configuration (kind analog) also simulates the kit's hd cells inside integrator1 from their extracted layouts, which is why it differs a little from the charge_margin row of pinsig. The slow corner is ss, 1.71 V, -40 C with the passives high, and the fast corner ff, 1.89 V, 85 C with the passives low. The decimator's flow judges the slow and fast Liberty corners of the hd library itself. The crossings outside CI are in doc/crossings.md and the overload run, on transistors and in the model, in doc/overload.md.

The sndr row is pending. The model fitted at slow and fast misses 60 dB by 1.2 and 1.4 dB, through the first integrator's crossing-error and input-sampling terms, which are the error that the linearity row also misses (note model-sndr-corners). Cd2 drawn as half a unit took the model at tt from 61.6 to 57.35 dB (note model-sndr-corners), but signoff cannot judge that fault on the sndr row while the row fails at two corners without it, so it stands in signoff/pending. The same patch is also a fault on the loop_b2 row, which holds the fitted b2 within 10% of Cd2/Cf2 = 1/8, and there it is caught at every corner (b2 from 0.0622 to 0.0647).

The benches are the decks in bench/ (int1_step, int1_linearity, wakeup, sleep, late_decision) and the commands bench/sndr.py, bench/agreement.py, bench/decimator.sh and flow/decimator_flow.sh. The agreement command runs the deck bench/agreement.sp at the five inputs and the fit beside them (bench/model_steps.sp). Each deck feeds clocks, input and references through 50 ohm with 100 ps edges, uses the bias block and loads each block with its next stage. Python in meas/ reads the raw files where a deck's meas lines can't do the job.

Every row holds at these bench conditions (bench/sources.inc), which a user must reproduce:
- vmid 0.75 V, vrefp 1.15 V, vrefn 0.35 V and vcmx 0.85 V, each from a low-impedance source (the benches use 50 ohm).
- The trip reference of each integrator, four poly units from vcmx to vmid, draws a standing current at all times, asleep too: the vcmx source must deliver it and the vmid source sink it. At 0.85 V and 0.75 V it is 6.3 uA an integrator at tt, 5.9 uA at slow and 7.0 uA at fast, so 11.8 to 13.9 uA for the two (an ngspice operating point of the four units with each corner's models). The sleep_current row counts the vdd pin alone.
- 10 uA fed into ibias from a PMOS source on vdd. The bias block sinks it.
- p1 and p2 non-overlapping at 50 MHz, each 9.5 ns high at its 50 % points, with 0.5 ns gaps and 100 ps edges. The transfer starts when p2 rises and takes as long whatever the gaps, so each gap that is wider than 0.5 ns shortens the charge margin by as much as it widens. The late_decision row is taken at a 0.4 ns gap from the fall of p1 to the rise of p2.

## Stability and start-up

No block has a feedback amplifier or a self-biased loop, so no stability or start-up bench applies. The bias block is a plain mirror of the bench's ibias with sleep switches. In the charge source the self-cascodes of the output mirror have their gates on the mirror's own gate node and need no bias line, and the standing current comes from the same ibias mirror. The detector's positive-feedback load makes it a comparator that is reset by its enable every cycle, not a loop that must settle to an operating point.

## CPU time

CI should take under 30 minutes on 8 cores and under 200 CPU-minutes (12,000 CPU-seconds) in all, which is what a machine with two cores needs to finish within CI's 120 minutes. It takes neither yet. The last clean-clone run of .ci/run, on commit 97760a3 (empty HOME, 8 cores, nothing else running, `/usr/bin/time -v bash .ci/run`), took 67 minutes 24 seconds and 27,138 CPU-seconds (user 27,025 s, system 113 s), 452 CPU-minutes. Its transistor runs of the agreement bench took 978 to 1,119 CPU-seconds each, against 913 to 1,001 s in the run of commit 1bc5da1 with the same circuit and benches, and 626 to 827 s in the run of commit fa0554b. That is not the new circuit: its agreement deck at ff, 1.71 V, 85 C with the passives high took 157 CPU-seconds for 1 us, and the deck of commit f52e1f5 163 s, run side by side on this machine. The runs of the same benches before scattered by up to 20 %, and the run of commit 1bc5da1 lay 25 % above the slowest of them; the run of commit 97760a3, on the same circuit, took 11 % more again.

| Clean-clone run | Wall time on 8 cores | CPU-seconds | CPU-minutes |
|---|---|---|---|
| commit 6eb3cfb, modulator bench, agreement bench once per input | 70:49 | 28,510 | 475 |
| commit cb443e0, agreement bench once per corner with six processes at once | 59:16 | 23,866 | 398 |
| commit 51cf5b6, the same with a third of the cores per corner | 54:04 | 21,450 | 357 |
| commit fa0554b, the same benches | 49:19 | 19,719 | 329 |
| commit b1aac72, the same benches, beside a copy of the locked limits with CI=true | 43:28 | 17,520 | 292 |
| commit 1bc5da1, the trip reference and wider S switch of note crossing-hot-offset, beside a copy of the locked limits with CI=true | 61:20 | 24,481 | 408 |
| commit 97760a3, the same circuit and benches, beside a copy of the locked limits with CI=true | 67:24 | 27,138 | 452 |

Between the first two, the modulator bench left (fifteen whole-modulator runs of 88 cycles), the agreement bench fits once per corner instead of once per input (twelve fits fewer), and the first-integrator benches load INT1 with ctrl's drivers alone (note int1-bench-cost). In the second run the three corners of the agreement bench ran eighteen ngspice processes beside the deck benches, about 23 on 8 cores, which raised the CPU time of every transistor run to 956 to 985 s and timed out two wakeup runs; with a third of the cores each, the later runs have every figure (review finding 43, note ci-time-agreement).

### Where the time goes, and the budget

CPU time of the run of commit 1bc5da1 by part. The agreement and sndr benches print the CPU time of each of their ngspice processes (cpu_s and fit_cpu_s). signoff runs the deck benches itself and records no CPU time, so their figures are the CPU time per run measured in note int1-bench-cost, and about 30 s a run for sleep (32 to 47 s of wall time in the fault phase of the run of commit fa0554b, its least loaded part). The rest is the measured total less every line above it. The targets add up to the goal with the rest where it is and the fits at their cost off a loaded machine, so the target of the floor shows what the goal takes.

| Part | Runs in CI | Last run (CPU-s) | Target (CPU-s) | What the target needs |
|---|---|---|---|---|
| Floor: the agreement bench's transistor runs, 210 cycles each (4.2 us) | 15 | 14,346 (913 to 1,001 a run, 4.6 s a cycle) | 5,570 (1.8 s a cycle) | A cheaper transistor cycle. The options tried on the deck moved a figure past its allowance or turned runs near full scale into overloads; the control block with fewer flip-flops took 15 % less in one run (note ci-time-agreement). The specification fixes the record. |
| Fits in the agreement and sndr benches | 6 | 2,300 (370 to 400 a fit) | 1,800 | The same record and options. In the lighter fault phase of the run of commit fa0554b the fits of the sndr reruns (the same deck, Cd2 patched) took 257 to 284 s. |
| Fits of the two Cd2 faults, reruns of the sndr bench | 6 | 1,972 | 800 | One entry for the patch, once the sndr row can judge it. |
| int1_linearity | 3 | about 1,440 | 1,050 | 350 s a run; no lever tried so far stays within the allowances (note int1-bench-cost). |
| wakeup | 3 | about 1,470 | 750 | 250 s a run, as above. |
| int1_step, in both configurations | 16 | about 450 | 450 | |
| late_decision | 1 | about 120 | 120 | |
| sleep, and the sleep fault's reruns | 6 | about 180 | 180 | |
| The rest: Python readers, the model in Icarus, the decimator and its flow, build, layout and the integrator1 checks, pytest, signoff | | 2,203 | 1,280 | |
| Total | | 24,481 (408 minutes) | 12,000 (200 minutes) | |

At 240 CPU-minutes, with the other targets as in the table, the floor could take 7,970 s, 2.5 s a cycle. Wall time follows the CPU time: the last run kept 6.65 of the 8 cores busy on average, so 200 CPU-minutes would be about 30 minutes.

Wall time of each bench in the run folders of the run of commit fa0554b (from the first file that signoff wrote to the last), with up to 14 ngspice processes on the 8 cores at a time:

| Bench | Runs in CI | Wall per run (s) | Options |
|---|---|---|---|
| int1_step | 13 (3 corners, 10 seeds at slow), and 3 in signoff/integrator1.toml | 28 to 39 | KLU, reltol=1e-4 |
| int1_linearity | 3 | 1,024 to 1,058 | KLU, reltol=1e-4, with the calibration run of Vx1 |
| wakeup | 3 | 919 to 1,099 | KLU, reltol=1e-4, with the calibration run of Vx1 |
| sleep | 3 | 72 to 85 | KLU |
| late_decision | 1 (slow) | 201 | KLU, reltol=1e-4 |
| sndr | 3 | 536 to 595 | characterisation, then 66,560 model cycles in Icarus |
| agreement | 3 (one a corner) | 2,248 to 2,270 | the fit and five 200-cycle transistor runs (KLU, bypass), three at a time, then 200 model cycles at each input |
| decimator | 1 | 1 | Icarus |
| decimator_flow | 1 | 364 | ORFS on two threads, then STA at each corner |

In that run the faults check took 549 s more (659 s in the run of commit 1bc5da1): it reruns the sleep bench and the sndr bench at each corner with their patches, and the decimator bench once. The accuracy of each bench is shown in the note bench-accuracy.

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
| `make typ` | netlists the schematics and runs the agreement bench at typical: the whole modulator on transistors for 200 cycles at the five DC inputs of the function rows, with the model fitted and run beside them |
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
| `make crossings` | int1_step, sleep and the agreement bench on the extracted integrator1 at the corner crossings outside CI (bench/crossings.toml, doc/crossings.md); `make -j4 crossings` runs the four at once |
| `make layout-png` | draws the GDS and renders doc/layout_integrator1.png with KLayout's Python module (KLAYOUT_PYTHON, by default $PYTHON_EXE) |
| `make blocks` | the block decks of bench/blocks at typical, slow and fast, with their checks and CPU time (doc/blocks.md) |

.ci/run installs what it needs and runs `make test` from a clean clone.

## Documents

- doc/design_review.rst, the review table with the test or run that covers each finding
- doc/isrc.md, the charge source
- doc/layout.md, the layout of the first integrator
- doc/crossings.md, the crossings of corners run outside CI
- doc/blocks.md, the block decks, their checks and figures at three corners
- doc/overload.md, the overload run
- doc/decimator.md, the sinc3 decimator, its testbench and its flow
- doc/model.md, the real-number loop model, its fit and the detector-noise estimate
- doc/datasheet.md, every figure of the last sign-off run with its tag, corner and run
- doc/notes/, one note for each design failure, with its cause and fix
