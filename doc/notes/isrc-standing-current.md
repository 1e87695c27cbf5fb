# isrc: late detector trips failed the slow mismatch samples

With the reworked source and no standing current, int1_step met the charge margin at slow on its nominal run (1.83 ns), but 4 of the 10 fixed-seed samples missed (-0.56 to 2.50 ns, charge-end sigma 0.91 ns). Past vcmx the pair's share of the tail falls by half every 30 to 40 mV, so a detector that trips a few millivolts late waits on a dying current, and at the slow corner on a slope of about 20 mV/ns of vx.

MPf now keeps a standing current in the NMOS mirror, so the output stays above a floor however far past vcmx the trip falls, and nd never runs at M4's weak-inversion current near the crossing. Runs of `signoff sim signoff/pinsig.toml int1_step --corner slow` (10 samples):

| Standing current | Nominal margin | Samples |
|---|---|---|
| none | 1.83 ns | -0.56 to 2.50 ns, 4 below 1.5 |
| 2.4 uA (MPf 2/1) | 2.47 ns | 1.34 to 3.60 ns, 2 below 1.5 |
| 5 uA (MPf 4/1) | 2.78 ns | 1.81 to 3.80 ns |

The floor raises the slope at the crossing (64 against 45 mV/ns of u1 for the longest transfer at slow), which the early trip of the detector (zcd-early-trip) takes up in the offset.
