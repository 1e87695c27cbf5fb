# modulator: the bench cost most of the CI time

In the first cut the modulator bench ran 200 cycles (4.25 us, 55,662 time points) and took 785 s of CPU per input at typical. It runs five inputs at three corners for the function rows, so it took most of the 277 CPU-minutes of a clean CI run, past the 30 minutes that the specification aims at.

The cost has three parts, and each was cut:
- Length. The function rows need the estimate mean(y) + (u1[N] - u1[0])/(a1 N), not 200 cycles. On the first cut's own records, N = 80 changed dc_error by at most 0.0013 FS and int2_step_error by at most 0.003 FS against N = 200 at all five inputs, while N = 60 moved int2_step_error by up to 0.008 FS. The bench now stops at 1.76 us.
- Solver. The ngspice 45 build here uses Sparse 1.3 unless a deck asks for KLU. In a 0.6 us probe of the same deck, run side by side, KLU took 128 s against 179 s.
- Control logic. The overload flag of int_ctrl went from two flops to one (ctrl-logic-cut).

Two other levers were tried and left out. A maximum step of 0.5 ns or 1 ns instead of 0.1 ns cut the time points by 42 to 45% but the CPU time by only 17%, and it moved power_mw by 2 to 3%, because the supply current is averaged over the time points. Smaller clock buffers saved 6% more (ctrl-logic-cut).

Both decks were run side by side at typical with one ngspice thread on a shared machine, the first cut's deck and netlists against this branch at commit 1e17079 (`signoff sim signoff/pinsig.toml modulator --corner tt`). CPU time at x = 0 was 896 s before and 291 s after, 3.1 times less, with 23,081 time points. The other four inputs took 1,124, 1,125, 925 and 1,210 s before and 338 s on average after.

Every figure, read by the same measurement code (meas-held-rest) on both records:

| x | dc_error before / after (FS) | int2_step_error before / after (FS) | power_mw before / after |
|---|---|---|---|
| -0.8 | 0.0323 / 0.0323 | 0.0064 / 0.0058 | 1.498 / 1.500 |
| -0.4 | 0.0253 / 0.0248 | 0.0061 / 0.0061 | 1.536 / 1.539 |
| 0 | 0.0202 / 0.0199 | 0.0055 / 0.0055 | 1.559 / 1.560 |
| 0.4 | 0.0176 / 0.0171 | 0.0050 / 0.0054 | 1.582 / 1.590 |
| 0.8 | 0.0167 / 0.0169 | 0.0044 / 0.0048 | 1.616 / 1.619 |

The largest moves are 0.0006 FS in dc_error, 0.0006 FS in int2_step_error and 0.008 mW in power_mw.
