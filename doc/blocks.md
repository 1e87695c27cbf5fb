# Block decks

Each deck in bench/blocks drives one block of the schematic netlists from bench sources, mostly through 50 ohm, loads it with what it drives in pinsig, and prints its figures as "name = number". `make blocks` composes every deck at tt, slow and fast through bench/run_corner.py (the kit's combined models, the hd library and the netlists of build/xschem) and runs one ngspice process at a time. No configuration in signoff/ reads these decks and CI does not run them; `make blocks` is their only runner. The rows that bind the blocks are judged on the integrator benches and the whole-modulator benches of signoff/pinsig.toml.

A run fails when ngspice fails, when one of its measures fails or prints an empty figure, or when the deck's failures figure is not 0. Four decks count failed checks in failures: ctrl_sequence checks the whole control sequence, ctrl_drivers checks the cut-down control of the first-integrator benches against the whole one, latch_decide checks its decisions and isrc_static checks its sleep current. In isrc_charge and zcd_delay every figure must be measured, and the numbers are recorded without limits.

The corners are those of the sign-off configuration: tt (27 C, 1.8 V), slow (ss, -40 C, 1.71 V, passives high) and fast (ff, 85 C, 1.89 V, passives low). Every figure below but those of ctrl_drivers and zcd_delay is from `make blocks` on commit 26bbeab, on the schematic with junction areas, and all fifteen runs passed. The ctrl_drivers deck came later; its figures are from its three runs through bench/run_corner.py, as `make blocks` runs them, on the deck and netlists of commit 713e7f6, and all three passed.

## isrc_static

DC sweeps of the charge source with u held by a source. The crossing current is read at vx = vcmx = 0.85 V, the peak at vx = 0.1 V, and the load on vx from an AC source at six levels of vx. The block's supply current includes its own 10 uA bias diode. The deck fails when the sleep current is above 2000 nA, the whole of the power-down row.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| ix_ua | output at vx = vcmx, u = 0.75 V (uA) | 25.5 | 22.9 | 27.3 |
| ix_lo_ua, ix_hi_ua | the same at u = 0.25 V and 1.25 V (uA) | 26.1, 24.5 | 23.4, 22.1 | 28.3, 26.0 |
| ix_spread_pct | spread of the crossing current over u (%) | 6.6 | 6.0 | 8.2 |
| imax_ua | output at vx = 0.1 V (uA) | 306 | 261 | 304 |
| tail_vsd_mv | Vsd of the tail source MPt at the crossing (mV) | 488 | 243 | 704 |
| iactive_ua | supply current at the crossing (uA) | 177 | 167 | 184 |
| cvx_max_ff | largest load of the block on vx (fF) | 43.9 | 27.4 | 52.0 |
| ileak_na | output leakage with e low, vx = 0.1 V, u = 1.25 V (nA) | 0.018 | 0.0005 | 7.2 |
| iidle_ua | supply current with e low (uA) | 23.3 | 23.0 | 23.7 |
| isleep_na | supply current in sleep, ib pulled to vdd (nA) | 0.066 | 0.042 | 6.5 |

The static figures in doc/isrc.md are from the same deck on the earlier sizes (MPb at 16/1, M5 at 16/0.15).

## isrc_charge

Two sources charge the first integrator's load (Cf = 500 fF, Cs1 = 250 fF and 45 fF on vx, Cs2 = 125 fF and 20 fF of wire on u) after a 1.1 ns preset. One starts from u = 1.25 V, which gives the full-scale step, and one from u = 0.25 V. In the first run z is held high, so the crossing is read on the source alone. In the second run z falls 0.1 ns after the crossing (at its midpoint) and e 0.3 ns after z, in the order that the control logic gives them, so the kill switch works alone at first.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| vx_start_mv | vx at the end of the preset (mV) | 90.8 | 82.9 | 105.3 |
| charge_ns | e to the crossing, full-scale step (ns) | 2.01 | 2.66 | 1.72 |
| charge_small_ns | e to the crossing, small step (ns) | 1.39 | 1.51 | 1.30 |
| slope_mv_ns | slope of vx at the crossing, full-scale step (mV/ns) | 104 | 66 | 160 |
| slope_small_mv_ns | the same for the small step (mV/ns) | 117 | 80 | 150 |
| i_cross_ua | output at the crossing, full-scale step (uA) | 57.6 | 40.3 | 79.4 |
| kill_ns | z at its midpoint to the output below 1.5 uA (ns) | 0.106 | 0.078 | 0.674 |
| overshoot_mv | peak of vx above 0.85 V after the kill (mV) | 18.5 | 11.8 | 31.4 |
| idd_avg_ua | supply current over the 20 ns of the kill run (uA) | 120 | 127 | 114 |

The crossing current is two to three times the static ix_ua, because the mirrors lag the falling input current over the approach (doc/isrc.md). At fast the kill takes 0.67 ns to reach 1.5 uA. The output falls from 71 uA to 10 uA within 0.1 ns of z, and then decays slowly through a few microamperes, also after e has fallen. We have not traced that tail further.

## zcd_delay

Six detectors run side by side, each with a 10 uA bias sink, a 300 fF input node and the first integrator's loads on z and zb (the sampler1 S switch, the source's kill switch, int_ctrl's and4_2 and flop clock, the sampler2 S1 driver). Five have en and on tied high. The sixth switches en and on together, as the second integrator does, while the first integrator keeps on tied to vdd.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| delay_ns | input through inn to z at its midpoint, ramp of 35 mV/ns (ns) | 0.41 | 0.80 | 0.39 |
| delay90_ns | the same at 90 mV/ns (ns) | 0.46 | 0.74 | 0.42 |
| offset_mv | trip point against inn, ramp of 1 mV/ns upwards (mV) | -10.2 | -3.1 | -6.3 |
| hysteresis_mv | upward trip less the downward trip (mV) | 3.6 | 10.4 | 2.0 |
| recovery_ns | input stepped from 0.95 V to 0.09 V, from its fall through inn to z rising (ns) | 0.32 | 0.38 | 0.28 |
| en_off_ns, en_on_ns | en to z, falling and rising (ns) | 0.16, 0.18 | 0.22, 0.23 | 0.14, 0.15 |
| kick_mv | step of vx off its ramp when the detector flips, vx driven through 500 fF (mV) | 0.66 | 0.38 | 0.11 |
| iq_ua | supply current of one detector, larger of the two output states (uA) | 554 | 518 | 560 |

The deck holds inn at 0.85 V, so it shows the detector alone. In each integrator inn sits on the 25 mV trip reference, and the input pair's own imbalance (MPi2 17.2 against 16) adds the 3 to 10 mV of offset_mv (note crossing-hot-offset). The figures of this section are from the deck's three runs through bench/run_corner.py, as `make blocks` runs them, on the deck and netlists of commit a328ddd, and all three passed.

## latch_decide

The latch decides on p1's fall, with d loaded by both samplers' DAC logic, the output buffer and 15 fF, and db by its 15 fF of wire. The input steps through -100, +1, -1 and +100 mV about vmid twice, which toggles d on every decision, and then rises by 0.2 mV a cycle to find the systematic offset. A second latch with its input on 100 fF fed through 10 kohm shows the kickback. The deck reads d 18 ns into each of the first nine cycles and counts the decisions that do not follow the sign of the input, including the 1 mV steps, in wrong_decisions and failures.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| wrong_decisions | decisions against the sign of the input, of nine | 0 | 0 | 0 |
| delay_ns | clk fall to d at its midpoint, 1 mV input, slower edge (ns) | 0.59 | 0.91 | 0.48 |
| delay_big_ns | the same at 100 mV (ns) | 0.47 | 0.73 | 0.37 |
| hold_mv | largest move of d from its rail over the next reset phase (mV) | 0.15 | 0.12 | 0.12 |
| offset_mv | magnitude of the systematic offset (mV) | 0.33 | 0.89 | 0.53 |
| kick_mv | kick on the 100 fF input (mV) | 23.0 | 10.7 | 34.7 |
| iavg_ua | supply current over four decisions at 50 MHz (uA) | 5.8 | 4.9 | 7.2 |

## ctrl_sequence

The control block runs from its ports alone: p1 and p2 of the 20 ns clock, en, rst and the two overload flags in, and p1g, p2g, sleep and irst out, loaded with 150, 150, 50 and 100 fF. Its checks name no cell or inner node, so they hold for any circuit that does the same job. Times are in cycles of the clock, counted from the edge of en, rst or p1 that causes them, and every edge of irst must follow its cause within a tenth of a cycle.

The stimulus, in cycles from the start of the run:
- en rises in p2 at 15.75, falls at 41.75 and rises again at 50.75.
- One flag is sampled alone in cycle 23. Then ovf2 is sampled in cycle 28 and ovf1 in cycle 29, two in a row from different integrators.
- rst is high from 32.5 to 33.2.

| Figure | Check |
|---|---|
| asleep_errors | before en, irst and sleep high and p1g and p2g below 0.2 V, count of misses = 0 |
| release_cycles | en to the release of irst, 5.75 to 5.85, where 5.75 is the fall of p1 that ends the wake-up reset |
| running_errors | sleep low, p1g and p2g above 0.9 vdd in their phases, count of misses = 0 |
| single_flag_errors | a single flag gives no reset = 0 |
| overload_start_cycles, overload_end_cycles | irst rises after the fall of p1 that samples the second flag in a row and falls after the next one, each within 0 to 0.1 |
| overload_cycles | width of the overload reset, recorded |
| rst_assert_cycles, rst_release_cycles | irst follows each edge of rst within 0 to 0.1, with irst low before rst |
| restart_errors | no reset after rst until en falls, so rst does not restart the wake-up sequence = 0 |
| sleep_reset_cycles | en falling to irst rising, 0 to 0.1 |
| asleep_again_errors | as asleep_errors, in the second sleep = 0 |
| release_again_cycles | as release_cycles, after the second rise of en |
| isleep_na | supply current in the second sleep with the clocks running, at most 2000 nA |

| Figure | tt | slow | fast |
|---|---|---|---|
| asleep_errors, running_errors, single_flag_errors, restart_errors, asleep_again_errors | 0 | 0 | 0 |
| release_cycles | 5.791 | 5.809 | 5.783 |
| release_again_cycles | 5.791 | 5.809 | 5.783 |
| overload_start_cycles | 0.033 | 0.047 | 0.028 |
| overload_end_cycles | 0.041 | 0.059 | 0.033 |
| overload_cycles | 1.008 | 1.012 | 1.004 |
| rst_assert_cycles | 0.014 | 0.019 | 0.012 |
| rst_release_cycles | 0.024 | 0.034 | 0.018 |
| sleep_reset_cycles | 0.023 | 0.033 | 0.020 |
| isleep_na | 6.1 | 4.0 | 12.8 |
| failures | 0 | 0 | 0 |

The release comes 115.8 ns after en at tt. To see that the checks catch a control that does a different job, we ran the deck at tt, outside the target, on three patched copies of ctrl's netlist, none of which is committed:
- rst clearing the wake-up flops, as in the first cut (note ctrl-reset-pin): rst_release_cycles 4.36 and restart_errors 1, failures 2.
- a wake-up chain one flop shorter: release_cycles and release_again_cycles 4.79, failures 2.
- the overload reset taken from a single flag: single_flag_errors 1 and overload_start_cycles -0.97, failures 2.

## ctrl_drivers

The first-integrator benches load INT1 with a cut-down control, bench/ctrl_drivers.inc: the six cells of ctrl that drive p1g, p2g, sleep and irst, with the wake-up count and the overload history tied to the levels that they hold in those benches, and 11 fF on p1e for the clock pins of the dropped flip-flops (note int1-bench-cost). The deck runs the whole ctrl and the cut-down one side by side from their own 50 ohm clock sources, with en high, rst low and 100 fF on each gated clock, and compares the eighth edge of p1g and p2g, after the whole ctrl's wake-up count has ended. Each edge of the cut-down copy that is more than 10 ps from the whole ctrl's counts a failure.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| p1g_rise_ps, p1g_fall_ps | cut-down edge less the whole ctrl's edge, p1g (ps) | -2.1, 0.7 | 1.8, 2.4 | -4.0, -0.5 |
| p2g_rise_ps, p2g_fall_ps | the same for p2g (ps) | 0, 0 | 0, 0 | 0, 0 |
| failures | edges more than 10 ps apart, of four | 0 | 0 | 0 |

## CPU time

CPU time of each ngspice process (user plus system, from its rusage), printed by bench/run_corner.py as ngspice_cpu_s. `make blocks` prints the total as blocks_cpu_s. The run shared the machine with other jobs, and a second ngspice process ran beside it for part of the time.

| Deck | tt (s) | slow (s) | fast (s) | Total (s) |
|---|---|---|---|---|
| ctrl_drivers | 90.4 | 99.8 | 100.6 | 290.8 |
| ctrl_sequence | 78.6 | 84.6 | 71.3 | 234.5 |
| isrc_charge | 1.1 | 1.3 | 1.1 | 3.5 |
| isrc_static | 1.0 | 1.0 | 0.8 | 2.8 |
| latch_decide | 32.0 | 26.3 | 26.5 | 84.8 |
| zcd_delay | 28.0 | 29.1 | 38.0 | 95.1 |
| All | | | | 711.5 |

The five older decks took 7 minutes 4 seconds of wall time and 424 CPU-seconds with Python and make, from `/usr/bin/time` around `make blocks` before ctrl_drivers was added. The three ctrl_drivers runs ran side by side on an otherwise idle machine, so the target now takes about 12 minutes when it runs one process at a time.
