# pinsig

pinsig is a second-order, single-bit, discrete-time delta-sigma modulator IP for SKY130. It runs at 50 MHz and converts a 500 kHz band for the baseband ADC of a duty-cycled receiver, and it sleeps between packets. Both integrators are comparator-based switched-capacitor (CBSC) stages. Each is charged by a non-linear current source whose input PMOS has its gate on the virtual ground, so the output slows as it nears the crossing and stops when the zero-crossing detector flips. A sinc3 decimator by 25 is planned but not built yet.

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

The first integrator is drawn (doc/layout.md), and its rows are judged on its extracted netlist: the charge margin and the linearity figures at tt below say extracted. Every other figure is from the schematic with junction areas and estimated wire loads, and the model is not built, so no figure is from the model. Rows that are not met stand in signoff/pending with their reasons, and CI prints that list after every run.

| Row | Bench, figure | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typ | modulator, dc_error (FS), five inputs | at most 0.05 | 0.0013 to 0.0102 | | | schematic | met |
| function | modulator, dc_error (FS), five inputs | at most 0.05 | 0.0013 to 0.0102 | 0.025 to 0.028 | 0.010 to 0.020 | schematic | met |
| active_power | modulator, power_mw (mW), five inputs | at most 2 | 1.65 to 1.68 | | | schematic | met |
| sleep_current | sleep, idd_ua (uA) | at most 2 | 0.017 | 0.0093 | 0.70 | schematic | met |
| charge_margin | int1_step, charge_margin_ns (ns) | at least 1.5 | 5.34 | 3.34 | 6.06 | schematic | met on the schematic, layout pending |
| charge_margin_mismatch | int1_step, 10 fixed seeds (ns) | at least 1.5 | | 2.66 to 4.01 | | schematic | met |
| linearity | int1_linearity, inl_pct (%FS) | at most 0.1 | 0.54 | 0.73 | 0.67 | schematic | pending |
| offset | int1_linearity, offset_mv (mV) | reported | 0.1 | -11.3 | 9.4 | schematic | stretch |
| wakeup | wakeup, step_error_pct (%) | at most 1 | 0.45 | 1.53 | 0.30 | schematic | pending |
| int2_memory (own row) | modulator, int2_step_error (FS), five inputs | at most 0.05 | 0.0021 to 0.0036 | 0.0024 to 0.0044 | 0.0043 to 0.0053 | schematic | met |
| sndr, sndr_stretch, agreement | model | | | | | none | not built |
| decimator rows | decimator bench and flow | | | | | none | not built |

All figures are from `signoff run signoff/pinsig.toml -j 4` on this commit in the working tree (about 30 minutes on 4 cores), which ended SIGNOFF OPEN. That verdict is not a sign-off, and the run was not repeated by .ci/run in a clean clone. The slow corner is ss, 1.71 V, -40 C and the fast corner ff, 1.89 V, 85 C.

The benches are the decks in bench/ (int1_step, int1_linearity, modulator, wakeup, sleep). Each feeds clocks, input and references through 50 ohm with 100 ps edges, uses the bias block and loads each block with its next stage. Python in meas/ reads the raw files where a deck's meas lines can't do the job.

## CPU time

The table gives each bench's CPU time at typical with one ngspice thread. Both columns were run side by side on the same shared machine, the first cut's decks and netlists against this tree (`signoff sim signoff/pinsig.toml BENCH --corner tt`), so they compare with each other rather than with an idle machine.

| Bench | First cut (s) | Now (s) | Options now | What changed |
|---|---|---|---|---|
| int1_step | 48 | 69 | KLU, reltol=1e-4 | tighter tolerance for a converged margin |
| int1_linearity | 577 | 782 | KLU, reltol=1e-4 | tighter tolerance, and the calibration run of Vx1 |
| modulator, each input | 896 | 291 | KLU | 80 cycles instead of 200, KLU, one flop less in each int_ctrl |
| wakeup | 321 | 423 | KLU, reltol=1e-4 | tighter tolerance for a converged step error |
| sleep | 55 | 35 | KLU | KLU |

The wakeup bench has since gained a 212 ns calibration run after its 1.05 us run (note wakeup-node-ratio), which the table does not include. The modulator runs five inputs at three corners, so it still takes about half of a whole run. Scaled by the number of runs of each bench at the three corners (including the ten mismatch samples of int1_step and the planted fault), these figures give about 19,500 CPU-seconds for the first cut and 9,500 now. The accuracy of each bench is shown in the note bench-accuracy and the cost of the modulator bench in the note modulator-cpu-time.

## Tools

The project needs:
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice and xschem, with the SKY130 PDK under PDK_ROOT.
- Magic, netgen and KLayout (with its Python module) for the layout.
- Python 3 with numpy and pytest (installed into build/venv by .ci/run).
- GNU make.

## Use

| Command | Does |
|---|---|
| `make typ` | netlists the schematics and runs the whole modulator on transistors at typical, at the five DC inputs of the function row |
| `make corners` | the same at the slow and fast corners, and the first-integrator step with fixed-seed mismatch at slow |
| `make test` | pytest on the measurement code, draws the GDS, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make stimulus` | rewrites the committed PWL stimulus of the first-integrator benches |
| `make layout` | draws integrator1 (build/layout/integrator1.gds), runs `signoff run signoff/integrator1.toml`, then int1_step and int1_linearity at typical on the extracted integrator1 |
| `make layout-gds` | only draws the GDS; `make test` does this before sign-off |

.ci/run installs what it needs and runs `make test` from a clean clone.

## Documents

- doc/design_review.rst, the review table with the test or run that covers each finding
- doc/isrc.md, the charge source
- doc/layout.md, the layout of the first integrator
- doc/notes/, one note for each design failure, with its cause and fix
