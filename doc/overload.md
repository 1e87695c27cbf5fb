# Overload recovery

int_ctrl flags a transfer whose detector never resets after the preset or never flips before the phase ends, and two flags in a row reset both integrators for one cycle (ctrl). The overload run shows that rule on transistors.

bench/overload.sp drives the whole modulator through 50 ohm from reset at 0.5 FS, then at +1.2 FS for 20 cycles, at -1.2 FS for 20 cycles, and back at 0.5 FS for 100 cycles. The input moves in p2 at 491, 891 and 1291 ns, so the p1 at 500, 900 and 1300 ns samples the new level. `make overload` runs it at the slow and fast corners through bench/run_corner.py, and meas/overload.py reads the record:

| Figure | Meaning |
|---|---|
| resets_high, resets_low | rising edges of the integrators' reset during the +1.2 FS and -1.2 FS bursts |
| recovery_cycles | cycles after the return to 0.5 FS at which the first 50-transfer window starts whose input estimate, mean(d) + (u1[last] - u1[first - 1])/(a1 50), is within 0.05 FS of 0.5, with every later window also within it |
| estimate_after | the input estimate over the last 50 transfers of the record |

The measurement fails on a record that shows no release from the pin reset, that is still in reset five cycles after the return, that ends before 70 cycles after the return, or whose estimate never settles. tests/test_overload.py checks it on synthetic records with known resets and a known stuck stretch.

## Results

The overload runs below are from `bench/run_corner.py bench/overload.sp CORNER --post meas/overload.py` (the loop of `make overload`) on commit 3eee800, schematic, with the shorter preset and the 133 uA tail:

| Corner | resets_high | resets_low | recovery_cycles | estimate_after |
|---|---|---|---|---|
| slow (ss, 1.71 V, -40 C) | 1 | 2 | 1 | 0.463 |
| fast (ff, 1.89 V, 85 C) | 1 | 2 | 1 | 0.517 |

The two-flag rule fires once in the positive burst and twice in the negative one at both corners, and the first 50-transfer window that is within 0.05 FS of 0.5, with every later one, starts one cycle after the return. The estimate over the last 50 transfers carries the integrator offset of each corner (-0.04 FS at slow, +0.02 FS at fast). On commit 1f04ccb (the circuit of ae0cbb2) the same run gave one reset in each burst, recovery after three cycles and 0.466 and 0.501.

## Model side

`make overload-model` fits the model at the slow and fast corners (`make model`) and runs it on the same input sequence, one value per cycle from the release of reset: 20 cycles at 0.5, 20 at +1.2, 20 at -1.2 and 100 at 0.5. A model cycle in reset is one with the overload output set, which the model raises after a clip in two cycles in a row. meas/overload.py reads the model record with the same window estimate and recovery rule as the transistor record.

| Corner | resets_high | resets_low | recovery_cycles | estimate_after |
|---|---|---|---|---|
| slow, model | 0 | 3 | 1 | 0.477 |
| fast, model | 2 | 2 | 1 | 0.497 |
| slow, transistors | 1 | 2 | 1 | 0.463 |
| fast, transistors | 1 | 2 | 1 | 0.517 |

The model rows are from `make overload-model` on commit 417ca94, the transistor rows from the table above. Both recover one cycle after the return. The reset counts differ by one or two. The model clips u1 where the fit's overload groups left the output at the end of a transfer (2.26 units at slow and 2.90 at fast), and we have not traced which transfers of the bursts raise a flag on transistors but not in the model. The model's estimates differ from the transistors' by 0.014 and 0.020 FS.
