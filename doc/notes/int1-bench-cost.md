# int1 benches: CPU time of the first-integrator benches

int1_step, int1_linearity and late_decision loaded INT1 through bench/int1_core.inc, which instantiates the whole ctrl (394 transistors), bias, integrator1 and integrator2, 905 transistors in all, every one evaluated at every time point at reltol=1e-4. In ctrl only the and2_4 and clkbuf_16 of each phase, the inv_2 of sleep and the or3b_4 of irst act on INT1. The nine flip-flops count the wake-up reset down and keep the overload history, and in these benches en is high and ovf1 and ovf2 are tied low, so once the count has ended they hold seq5 high and ovl low for good.

These benches now include bench/int1_load.inc:
- bias, integrator1 and the whole integrator2 as before. INT2's sampler puts Cs2 on u1 through INT1's S switches in p2, and its own transfer in p1 leaves Cs2's top plate where the modulator leaves it, so INT2 stays whole.
- ctrl_drivers (bench/ctrl_drivers.inc), which holds those six cells of ctrl with their instance and net names, with seq5 and ovl tied to the levels that the flip-flops hold. tests/test_benches.py checks the cells against build/xschem/ctrl.spice, and checks that no dropped cell of ctrl drives a net that the benches keep.
- an 11 fF capacitor on p1e for the clock pins of the nine flip-flops. Without it p1g rises 40 to 56 ps and falls 23 to 26 ps early at tt and slow. With it, bench/blocks/ctrl_drivers.sp (run at tt, slow and fast by `make blocks`, doc/blocks.md) puts both edges of p1g within 4 ps of the whole ctrl's at tt, slow and fast, with the same 100 fF on each gated clock. p2e has no other load in ctrl, and p2g's edges are the same to 0.1 ps.

That is 635 transistors. Like int1_core.inc, the include carries only the 15 fF wire on d. pinsig.spice adds estimated wires on u1 (20 fF), p1g and p2g (40 fF each) and irst (30 fF), which none of the first-integrator benches has. bench/model_steps.sp still includes int1_core.inc, and its stimulus and options are unchanged.

With irst following rst from the first cycle, the stimulus no longer needs the eight cycles that the wake-up count took. meas/stimulus.py writes the benches' stimulus with two reset cycles before the first group (BENCH_START) and gives that number to the decks as stim_start. model_steps.stim keeps its eight cycles and is unchanged to the byte. So int1_linearity runs 95 cycles instead of 101, and its calibration run 72 ns instead of 192 ns. int1_step stops at the reading of the shortest transfer, before the closing reset, 120 ns after the start instead of 260 ns. late_decision runs 23 cycles instead of 29.

## Before and after

All runs are `signoff sim signoff/pinsig.toml BENCH --corner CORNER -j 1 --out DIR` (int1_step with `--samples 0` at tt and fast and `--samples 10` at slow), with the extracted integrator1. Before is commit dd397d7, after is the commit that adds this note. CPU time is user plus system time of each ngspice process from `/usr/bin/time`, one ngspice thread. Three of these runs ran side by side, with other jobs' ngspice processes on the same eight cores (1 to 9 ngspice processes in all at the start and end of a run). The same deck scatters by about 15% in CPU time under that load (the ten mismatch samples of int1_step before the change took 71 to 106 s).

| Bench | Corner | CPU per run before / after (s) | Figure | Before | After | Move | Allowance |
|---|---|---|---|---|---|---|---|
| int1_linearity | tt | 793 / 481 | inl_pct (%FS) | 0.6147 | 0.6134 | -0.0013 | 0.01 |
| | | | offset_mv | -5.898 | -5.901 | -0.002 | reported |
| int1_linearity | slow | 778 / 479 | inl_pct | 1.0391 | 1.0357 | -0.0034 | 0.01 |
| | | | offset_mv | -10.660 | -10.522 | +0.138 | reported |
| int1_linearity | fast | 781 / 475 | inl_pct | 0.9692 | 0.9671 | -0.0021 | 0.01 |
| | | | offset_mv | -1.760 | -1.736 | +0.024 | reported |
| int1_step | tt | 91 / 24 | charge_margin_ns | 4.5912 | 4.5909 | -0.0003 | 0.15 |
| | | | slope_long / slope_short (mV/ns) | 121.07 / 153.30 | 121.61 / 153.30 | | |
| int1_step | slow | 75 / 29 | charge_margin_ns | 2.1614 | 2.1624 | +0.0010 | 0.15 |
| | | | slope_long / slope_short | 63.45 / 105.89 | 63.44 / 105.97 | | |
| int1_step | fast | 81 / 30 | charge_margin_ns | 5.3949 | 5.3943 | -0.0006 | 0.15 |
| | | | slope_long / slope_short | 196.48 / 205.79 | 197.06 / 206.40 | | |
| int1_step, 10 samples | slow | 71 to 106 / 28 to 45 | worst charge_margin_ns | 1.702 | 1.650 | new draws, below | 0.15 |
| late_decision | slow | 202 / 119 | late_step_error (FS) | 0.00862 | 0.00767 | -0.00095 | 0.002 |
| late_decision | tt | 181 / 120 | late_step_error | 0.00408 | 0.00344 | -0.00064 | |
| late_decision | fast | 201 / 97 | late_step_error | 0.00317 | 0.00308 | -0.00009 | |
| wakeup | tt, slow, fast | 516, 479, 472, unchanged | step_error_pct (%) | 0.965, 1.513, 0.783 | unchanged | | 0.1 |

node_ratio of int1_linearity moved from 0.13984 to 0.13981 at tt, 0.12562 to 0.12494 at slow and 0.15619 to 0.15651 at fast. In signoff/integrator1.toml (`signoff sim signoff/integrator1.toml int1_step --corner CORNER -j 1`) the charge margin went from 4.5429 to 4.5434 ns at tt, 2.0901 to 2.0889 ns at slow and 5.3577 to 5.3576 ns at fast, and the CPU time from 81, 79 and 85 s to 30, 28 and 24 s. `python3 bench/run_corner.py bench/int1_step.sp slow`, as `make crossings` runs it on the schematic, gives 3.8750 ns before and 3.8745 ns after.

Over one CI run that is, in our runs, 1,341 s for the 16 int1_step runs before and 500 s after, 2,352 s for int1_linearity before and 1,435 s after, and 202 s for late_decision before and 119 s after, 31 CPU-minutes less. int1_step and late_decision meet their targets of 60 s and 120 s per run. int1_linearity (350 s) and wakeup (250 s) do not, and no lever that we tried gets closer within the allowances.

## Mismatch samples

ngspice deals out the seeded mismatch draws in instance order, so a sample of the new include does not draw the values of the same sample of int1_core.inc, where 394 transistors of ctrl came first. The row's worst sample moved from 1.702 ns (sample 8) to 1.650 ns (sample 3) because the draws moved, not the circuit. To compare the circuits sample by sample we ran both includes with ctrl, or its drivers, instantiated after the integrators (scratch copies), where bias and both integrators draw the same values:

| Sample | Before: margin (ns), slopes (mV/ns) | After: margin, slopes | ctrl last | Drivers last |
|---|---|---|---|---|
| 1 | 2.035, 60.1 / 96.2 | 1.921, 58.0 / 93.4 | 1.829 | 1.831 |
| 2 | 2.742, 72.7 / 132.3 | 2.359, 69.5 / 124.8 | 2.470 | 2.470 |
| 3 | 1.791, 61.1 / 110.0 | 1.650, 65.8 / 105.1 | 2.020 | 2.026 |
| 4 | 1.844, 52.4 / 73.3 | 2.748, 76.1 / 131.7 | 2.144 | 2.138 |
| 5 | 2.052, 68.4 / 125.7 | 2.300, 32.0 / 97.4 | 1.876 | 1.872 |
| 6 | 2.107, 66.3 / 111.5 | 1.995, 63.7 / 107.7 | 2.156 | 2.155 |
| 7 | 1.815, 62.6 / 94.5 | 2.235, 64.4 / 107.8 | 2.433 | 2.439 |
| 8 | 1.702, 61.4 / 97.0 | 2.141, 67.2 / 117.3 | 1.913 | 1.913 |
| 9 | 2.140, 57.8 / 92.9 | 1.920, 61.1 / 104.5 | 2.331 | 2.330 |
| 10 | 2.018, 65.1 / 107.3 | 2.386, 69.8 / 115.4 | 2.385 | 2.383 |

On the same draws the cut moves no sample by more than 0.006 ns. The worst of ten is 1.65 to 1.83 ns depending only on which devices get which draws, which is the spread of the row itself.

## Numerical scatter of the figures

At reltol=1e-4 these figures move under changes that leave the circuit and its waveforms alone, by more than their allowances:
- The drivers instantiated after the integrators, which only reorders the matrix: inl_pct 0.6185, 1.0485 and 0.9731 at tt, slow and fast (+0.0038, +0.0094 and +0.0039 against before), late_step_error 0.00456 at slow (-0.0041).
- The stimulus with PWL points only where a level changes, the same waveforms with fewer forced time steps: inl_pct 0.5892 at tt and 1.0273 at slow (-0.024 and -0.008 against the kept version), late_step_error 0.01114 at slow (+0.0035).
- In wakeup, en raised at 10 ns instead of 50 ns from a sleep state in which u1 and Vx1 move by less than 0.12 mV: step_error_pct 0.854 at tt (-0.111) and 1.457 at slow (-0.055), because the steps change the bit pattern (note bench-accuracy).

So a single run at the benches' settings can't show that a change stays within a tenth of the limit. We therefore also ran the cut at reltol=1e-5 (scratch copies of both decks with only the options line changed), where it moved inl_pct at tt from 0.6329 to 0.6354 (+0.0026) and offset_mv from -5.141 to -5.147, and late_step_error at slow not at all (0.00651 in both). CPU time at 1e-5 was 1,447 s before and 934 s after for int1_linearity, and 396 s and 198 s for late_decision. The committed include keeps the drivers ahead of the integrators, where ctrl stands in int1_core.inc.

## Levers tried and left out

| Lever | Runs | CPU per run | Figures | Kept |
|---|---|---|---|---|
| Device bypass (`bypass=1`) in int1_linearity | tt, slow | 382, 408 s against 481, 479 s | inl_pct 0.5928 (-0.022), 1.0645 (+0.025) | no, outside 0.01 |
| Device bypass in late_decision | slow | 102 s against 119 s | 0.00519 (-0.0034) | no, outside 0.002 |
| Device bypass in int1_step | tt, slow with 10 samples | 23.5 s against 24.1 s at tt | margins within 0.007 ns | no, nothing saved |
| Device bypass in wakeup | tt, slow, fast | 342, 359, 337 s | 0.881 (-0.084), 1.535 (+0.023), 0.673 (-0.111) | no, fast outside 0.1 |
| Device bypass in the wakeup calibration run alone (`option bypass=1` before it) | tt, slow, fast | calibration run 101 s against 88 s, run side by side | within 0.0002 | no, 2% of the bench and inside the CPU scatter |
| PWL points only where a level changes | int1_linearity tt, slow; late_decision slow | 490, 502 s; 98 s | above | no, no gain in int1_linearity and late_decision moved |
| wakeup with en at 10 ns | tt, slow | 524, 530 s | above | no |
| wakeup record cut to 0.80 to 1.00 us | the records of before, read up to each length | up to 20% less | below | no |
| ctrl_drivers without the load on p1e | bench/blocks/ctrl_drivers.sp | | p1g 23 to 56 ps early | no |

The wakeup figure compares each step with the mean of the steps of the same bit in the last quarter of the record, three to seven of them, so the record length is part of the figure. Read from the records of before, cut at 0.80, 0.825, 0.85, 0.875, 0.90, 0.95 and 1.00 us, it moves by up to 0.17 % at tt (cut at 0.875 us), 0.21 % at slow (1.00 us) and 0.11 % at fast (0.875 us), and at 0.80 us the fast record holds only two steady-state steps of d = -1. A cut at 0.85 us happens to stay within 0.04 % at all three corners while its neighbours do not, so it is no safe choice. The wakeup bench therefore keeps its 1.05 us, its options and the whole modulator. It needs ctrl's synchroniser and sequencer and the loop, its bit pattern follows every change of the steps, and the default tolerance was already shown to move it by 0.45 % (note bench-accuracy).
