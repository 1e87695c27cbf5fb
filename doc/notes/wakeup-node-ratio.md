# wakeup: the held reading used an assumed node ratio

The wakeup post read held u1 with Cp/Cf1 fixed at 0.09, because the whole-modulator bench has no calibration of Vx1. The figure moved from 1.66 to 1.97 % at tt for ratios from 0.05 to 0.13 (meas-held-rest), so part of the miss could have been the reading.

The wakeup deck now calibrates the ratio on its own netlist, in the way int1_linearity does. A 20 fF capacitor from a bench source to u1 is 1e-21 F in the measured run. A second run of 212 ns alters it to 20 fF and steps u1 twice in the p1 phase after the first transfer (194.9 ns), while Vx1 floats. The post fits Vx1's charge line to the settled levels with the same code as int1_linearity and prints the ratio as node_ratio. The second run adds about a fifth to the bench's CPU time.

`signoff run signoff/pinsig.toml` on the commit that adds this note, schematic:

| Corner | node_ratio | step_error_pct (%) |
|---|---|---|
| tt | 0.105 | 0.45 |
| slow | 0.101 | 1.53 |
| fast | 0.121 | 0.30 |

The same run also carries the fixes of sampler1-dac-lag and isrc-mirror-mismatch, so the figures do not separate the calibration from the circuit. On commit 619954c the bench gave 1.40 % at slow with the fixed ratio.

At slow the steps of d = +1 after 200 ns fall into two groups, about 0.7 % above and 0.9 % below their steady-state mean, with one step at -1.53 % at 505 ns after enable. That is the spread of the stop error from step to step (int1-linearity-open), so the row stays open with the linearity row.
