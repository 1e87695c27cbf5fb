# CI: the agreement row made the run four times longer

With the model rows in, the clean-clone run of .ci/run grew from 17 minutes 40 seconds and 122 CPU-minutes to 71 minutes and 472 CPU-minutes on 8 cores (run of commit 32baf2a), against the 30 minutes and 150 CPU-minutes that we aim at. It misses both.

The cause is the agreement row. It compares the model with the transistors at five DC inputs at each corner, over N = 200 cycles after reset, so the bench runs the whole modulator on transistors fifteen times for 4.2 us each, and each run also repeats the model characterisation, because benches share no results. Those fifteen runs took 14,414 s of the run's folder time, more than half of it. The modulator bench of the function rows runs the same circuit for 80 cycles at the same fifteen points and cannot lend its records to the agreement bench.

What we tried on the agreement deck, each at typical and x = 0.4 against the estimate of 0.3805 (extracted integrator1, one ngspice thread, the tolerance variants four at once):
- Device bypass (`bypass=1`) cut the CPU time by a quarter and moved the estimate by 0.001 FS. It is in the deck and in the modulator deck (note bench-accuracy).
- A 0.5 ns time step cut the time by a quarter, but the reader lost 161 of the 200 transfers, so it was dropped.
- reltol=5e-3 cut the time by 12% and moved the estimate by 0.0012 FS, and reltol=3e-3 with trtol=15 by 17%. These were left out because the gain is small.
- trtol=20 alone saved 7%.

The characterisation inside each agreement and sndr run costs 268 to 328 s of CPU with the four-run steps record in that run. Two runs cost about a third less but leave the fitted polynomial terms scattered by several dB of SNDR (note model-sndr-corners).

No fix is in place. The remaining levers are outside the benches: fewer transistors switching every cycle in ctrl (two clkbuf_16 and nine flip-flops hold 40% of the devices), or a shorter agreement record, which the specification fixes at N = 200.

## Second round: what one transistor cycle costs

We measured the whole-modulator deck again to see whether any lever left could bring the run near 150 CPU-minutes. All runs are at typical, x = 0, one ngspice thread, on the netlists of commit 1669c81, read from `/usr/bin/time` or ngspice's `rusage`.

| Variant | Run | CPU (s) | Move of the figures |
|---|---|---|---|
| deck as committed (0.1 ns step, bypass) | 88 cycles, two runs at once | 241 | dc_error 0.0154, int2_step_error 0.0034 |
| 0.25 ns step | 88 cycles, two runs at once | 166 | dc_error 0.0185, int2_step_error 0.0078 |
| 0.5 ns step | 88 cycles, two runs at once | 132 | dc_error 0.0245, int2_step_error 0.0167 |
| deck as committed | 35 cycles, five runs at once | 66.7 | |
| each clkbuf_16 of ctrl drawn as two inverters of single devices with the cell's total widths | 35 cycles, five runs at once | 62.1 | |
| sequencer flip-flops clocked only until the wake-up count ends | 35 cycles, five runs at once | 68.9 | |
| both, with the 0.5 ns step | 35 cycles, five runs at once | 47.1 | |

A coarser step costs accuracy that the rows can't spare. At 0.25 ns the second integrator's step error doubles, which is the simulator's error and not the circuit's. At 0.5 ns the agreement reader found 159 of the 200 transfers, and the characterisation's first-integrator residual grew from 0.0016 to 0.014 units. Clocking the sequencer less saves nothing, because device bypass already skips the idle flip-flops. Merging the clock buffer's fingers saves 7%.

Device bypass in the characterisation deck cut its CPU time from 218 s to 162 s at typical and moved the terms that we compared (CROSS1_C1, SAMPLE1_C3, A2 and B2) by up to about one standard error, but the sndr figure moved from 61.64 to 60.82 dB with it, so the deck keeps full evaluation.

The whole-modulator records that the rows fix are therefore the floor. At 241 s for 88 cycles, the agreement row's fifteen runs of 205 cycles come to about 8,400 s and the function rows' fifteen runs of 88 cycles to about 3,600 s, about 200 CPU-minutes together before any first-integrator bench, characterisation or fault. The target of 150 CPU-minutes can't be met by these benches on this circuit. The clean-clone run of .ci/run on commit 149cb37, with the loop coefficient rows and the second Cd2 fault, took 59 minutes 36 seconds and 412 CPU-minutes on 8 cores, with 54% of the folder time in the agreement row.

## Third round: options of the 200-cycle agreement deck

With the function, active_power and int2_memory rows reading the agreement bench's five transistor runs, those fifteen runs of 210 cycles (4.2 us) are all the whole-modulator time on transistors that the rows leave, and the floor of the CI time. We tried three levers on them and kept none.

How it was run: the base is `signoff sim signoff/pinsig.toml agreement --corner tt` on commit 713e7f6 (the agreement bench's own cpu_s lines), and headers and cell netlists of the same configuration at slow and fast. Each variant is a scratch copy of bench/agreement.sp with only its options or its tran line changed, composed and run by meas/deck.py with the same header and cell netlist, one ngspice thread, and read by the bench's own reader (transistor_figures in meas/agreement.py). The slow and fast bases were run the same way with the deck as committed, in the same batches as the variants, eight processes on the eight cores; the base at tt shared the machine with three variants. CPU time is the rusage of each ngspice process. The allowances are a tenth of each limit: 0.005 FS for dc_error and int2_step_error, 0.02 mW for power_mw, and 0.002 FS for the transistor estimate, since estimate_error moves with it one for one while the model side stays put.

reltol = 2e-3 (default 1e-3), before / after:

| Corner | x | Transistor estimate (FS) | Move | int2_step_error (FS) | power_mw | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -0.8 | -0.8091 / -0.8082 | +0.0009 | 0.0041 / 0.0046 | 1.705 / 1.705 | 720 / 594 |
| tt | -0.4 | -0.4127 / -0.4116 | +0.0011 | 0.0038 / 0.0040 | 1.726 / 1.729 | 719 / 616 |
| tt | 0 | -0.0152 / -0.0148 | +0.0004 | 0.0033 / 0.0037 | 1.742 / 1.746 | 710 / 552 |
| tt | 0.4 | 0.3805 / not run | | 0.0033 / | 1.752 / | 707 / |
| tt | 0.8 | 0.7771 / 0.7767 | -0.0004 | 0.0036 / 0.0035 | 1.763 / 1.768 | 732 / 555 |
| slow | -0.8 | -0.8162 / -0.8160 | +0.0001 | 0.0024 / 0.0028 | 1.235 / 1.242 | 678 / 657 |
| slow | -0.4 | -0.4183 / -0.4178 | +0.0005 | 0.0027 / 0.0030 | 1.276 / 1.282 | 695 / 607 |
| slow | 0 | -0.0199 / -0.0193 | +0.0006 | 0.0024 / 0.0030 | 1.301 / 1.308 | 646 / 619 |
| slow | 0.4 | 0.3778 / 0.3785 | +0.0007 | 0.0027 / 0.0023 | 1.321 / 1.328 | 733 / 698 |
| slow | 0.8 | 0.7766 / 0.7774 | +0.0008 | 0.0024 / 0.0021 | 1.346 / 1.352 | 872 / 680 |
| fast | -0.8 | -0.8028 / failed | | 0.0052 / failed | 1.918 / failed | 854 / |
| fast | -0.4 | -0.4049 / -0.4048 | +0.0001 | 0.0048 / 0.0047 | 1.941 / 1.939 | 830 / 718 |
| fast | 0 | -0.0081 / -0.0070 | +0.0011 | 0.0049 / 0.0044 | 1.952 / 1.958 | 805 / 631 |
| fast | 0.4 | 0.3882 / 0.3890 | +0.0008 | 0.0049 / 0.0048 | 1.961 / 1.974 | 716 / 685 |
| fast | 0.8 | 0.7839 / failed | | 0.0043 / failed | 1.971 / failed | 710 / |

Over the twelve inputs where both ran, the looser tolerance took 7,612 s against 8,856 s, 14 % less, and every figure moved by less than its allowance. At fast and -0.8 and 0.8, though, the run at 2e-3 raised irst again at 2.23 us and 3.31 us, after release at 110 ns, and the reader found 97 and 43 transfers after the last reset instead of 204; the bench would have failed there. With the deck as committed neither input shows a second reset. A tolerance that turns a run near full scale into an overload is not one the rows can be judged at, so the deck keeps the default. The run at tt and 0.4 was stopped once the fast corner had failed.

A maximum step of 0.15 ns (`tran 0.1n 4.2u 0 0.15n`), at tt and 0.8 only: 610 s against 732 s, but the transistor estimate moved from 0.7771 to 0.7736 (-0.0035, past the 0.002 of the agreement row), int2_step_error from 0.0036 to 0.0056 and power_mw from 1.763 to 1.770. Left out on the first input.

The control block with fewer cells (five flip-flops, three dfrtn_1 and two dfrtp_1, and five small gates in place of nine flip-flops, seven dfrtn_1 and two dfrtp_1, an and2b_1 and a nor3_1 for the wake-up count and the overload history; the six driver cells unchanged; not committed), at tt and 0.8 in the agreement deck as committed: 622 s against 732 s, estimate 0.7760 (-0.0011), int2_step_error 0.0034, power_mw 1.761. It was run on one input, in a batch beside other runs, and the control logic would need its own sequence checks (bench/blocks/ctrl_sequence.sp at three corners) and every row judged again before it could go in, so it is recorded here as the lever with the most left in it and is not in this landing.

So the agreement runs keep their deck. At 650 to 870 s a run on a loaded machine, 3.1 to 4.1 s a cycle, the fifteen runs take about 11,000 s, 180 CPU-minutes, of the 200 that the whole run may spend; in the clean-clone runs they took 12,276 s, 3.9 s a cycle (commit 51cf5b6), and 11,246 s, 3.6 s a cycle (commit fa0554b, the README's budget table).

## The agreement bench against the cores

The first clean-clone run with the agreement bench once per corner (commit cb443e0, empty HOME, 8 cores, `/usr/bin/time -v bash .ci/run`) took 59 minutes 16 seconds and 23,866 CPU-seconds. signoff ran the bench's three corners at once beside five deck benches, and each corner started its fit and its five transistor runs together, about 23 ngspice processes on 8 cores for most of the run. Each transistor run took 956 to 985 CPU-seconds, against 650 to 870 s in the batches of eight above, and each fit 377 to 389 s, against 226 to 288 s for the fits of the sndr reruns in the lighter fault phase of that run (the same deck on the circuit with Cd2 patched). The wakeup runs at tt and slow did not finish within signoff's 30 minutes, so the wakeup row had only its fast figure; it stood open, so the run still ended SIGNOFF OPEN.

Cause: the bench started six processes without regard to the two other corners and the deck benches that signoff runs beside it. Fix: it starts them a third of the cores at a time (three on eight cores, one on two), the fit first, since it is the shortest job and the model side waits for it. The clean-clone run of commit 51cf5b6 took 54 minutes 4 seconds and 21,450 CPU-seconds, with up to 14 ngspice processes at a time, transistor runs of 694 to 921 s and fits of 354 to 376 s, and every wakeup figure. Only the order of the runs changed. The figures that both logs print (the linearity, sndr, sndr_stretch and offset lines) are the same; the earlier run's other figures were not kept. Every figure of the agreement bench at tt in the later run equals, to the printed digit, that of a run of the bench alone at tt with all six processes at once (`signoff sim signoff/pinsig.toml agreement --corner tt` on commit 713e7f6). A second clean-clone run of the same benches, on commit fa0554b, gave the same figures in 49 minutes 19 seconds and 19,719 CPU-seconds, with transistor runs of 626 to 827 s, so the CPU time of one run of the whole CI scatters by about 8 % on this machine.
