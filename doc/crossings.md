# Crossings

The sign-off configuration holds the typical, slow (ss, 1.71 V, -40 C, passives high) and fast (ff, 1.89 V, 85 C, passives low) corners. The specification's ranges also allow the crossings below. bench/crossings.toml adds them as corners to signoff/pinsig.toml, and `make crossings` runs three benches at each through `signoff sim`, with the same cells, extracted integrator1, benches and rows as CI:

| Name | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.71 V | -40 C | low |
| ff_hot_low_supply | ff | 1.71 V | 85 C | low |
| ff_hot_low_supply_high_rc | ff | 1.71 V | 85 C | high |
| ss_hot_low_supply_high_rc | ss | 1.71 V | 85 C | high |

The benches cover every block:
- int1_step covers sampler1, zcd, isrc, int_ctrl, the trip reference, bias and the clock and reset drivers of ctrl, with the second integrator as the load. Its rows are charge_margin and, over ten fixed seeds, charge_margin_mismatch (at least 1.5 ns).
- sleep covers the power-down state of every block. Its row is sleep_current (at most 2 uA).
- The agreement bench runs the whole modulator for 200 cycles from reset at -0.8, -0.4, 0, 0.4 and 0.8, which covers the latch, the synchroniser, wake-up and overload flip-flops of ctrl and the loop, and fits and runs the model beside it. Its rows are function (at most 0.05 FS), active_power (at most 2 mW, a typical-corner row, printed here too), int2_memory (at most 0.05 FS) and agreement (at most 0.02 FS).

A corner fails when a bench fails or misses a row.

## Results

From `make -j4 crossings` on commit 7de7f73. All twelve bench runs passed, and every row was met at every crossing.

| Crossing | charge_margin (ns) | ten seeds (ns) | u1 slope at the crossing, longest / shortest (mV/ns) | sleep_current (uA) | function, worst of five (FS) | int2_memory (FS) | agreement (FS) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | 3.03 | 2.77 to 3.25 | 83 / 144 | 0.0094 | 0.017 (-0.8) | 0.0033 | 0.0035 | up to 1.30 |
| ff_hot_low_supply | 4.56 | 4.28 to 4.69 | 148 / 184 | 0.64 | 0.008 (-0.8) | 0.0037 | 0.0106 | up to 1.67 |
| ff_hot_low_supply_high_rc | 3.98 | 3.59 to 4.17 | 120 / 147 | 0.64 | 0.033 (+0.8) | 0.0028 | 0.0051 | up to 1.75 |
| ss_hot_low_supply_high_rc | 2.61 | 2.20 to 2.80 | 91 / 119 | 0.023 | 0.034 (+0.8) | 0.0030 | 0.0028 | up to 1.56 |

The transistor estimate against the input, input by input (FS):

| Crossing | -0.8 | -0.4 | 0 | 0.4 | 0.8 |
|---|---|---|---|---|---|
| ss_cold_low_rc | +0.0175 | +0.0137 | +0.0095 | +0.0043 | -0.0002 |
| ff_hot_low_supply | +0.0078 | +0.0052 | +0.0014 | -0.0025 | -0.0060 |
| ff_hot_low_supply_high_rc | -0.0208 | -0.0240 | -0.0270 | -0.0303 | -0.0333 |
| ss_hot_low_supply_high_rc | -0.0199 | -0.0236 | -0.0268 | -0.0305 | -0.0337 |

The hot crossings at 1.71 V with the passives high are the tightest, 0.016 FS inside the function row. There the first integrator's stop error still leaves Cs1 a few millivolts short, and the estimate falls by 0.013 to 0.018 FS from -0.8 to +0.8 at every crossing. Before the trip reference and the wider S switch, the same crossings gave 0.067 to 0.072 FS and 0.053 to 0.058 FS (note crossing-hot-offset).

The agreement bench's transistor runs took 773 to 1,027 CPU-seconds each and its fits 395 to 437 s, with four corners at once on eight cores.
