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
