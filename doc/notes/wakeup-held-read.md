# wakeup and int2_memory after the source rework

On commit ae0cbb2 `signoff sim signoff/pinsig.toml wakeup` gives 1.66% at tt, 1.62% at slow and 2.34% at fast, against 1.62%, 1.07% and 1.96% for the first cut. The wake-up steps end more than 200 ns after enable, and the figure compares held values of u1 read at the S edge, so it carries the same start-level error as the linearity row (int1-linearity-open). The rework did not reduce it, because u1 still rises for 0.3 to 0.8 ns after S opens.

int2_memory at fast fell from 0.072 to 0.078 to 0.050 at an input of 0.8 and 0.054 at -0.8 (`signoff sim signoff/pinsig.toml modulator --corner fast --at xin=...`), still just above the 0.05 row. At slow it is 0.032 to 0.048 over the five inputs. Both rows stay open.
