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
