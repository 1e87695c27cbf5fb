# int1_linearity: the row stays open after three attempts

The first cut gave 0.93 %FS at tt and 1.96 %FS at fast. Three reworks of the charge source were run through the int1_linearity deck and meas/linearity.py as they stand:

| Attempt | Change | inl_pct | offset_mv | Run |
|---|---|---|---|---|
| 1 | tail started with the preset, pair 20/0.35 at 1:24, output self-cascode at L = 0.25 | 1.27 (tt) | 13.4 | scratch deck with the candidate netlists, tt |
| 2 | as 1 with gain-2 mirrors at L = 0.15, each side self-cascoded | 0.81 (tt) | 9.4 | scratch deck with the candidate netlists, tt |
| 3 | as 2 with a 5 uA standing current and the early-tripping detector (commit ae0cbb2) | 1.46 (tt), 4.22 (slow), 1.71 (fast) | -5.0, -12.4, 9.5 | `signoff sim signoff/pinsig.toml int1_linearity --corner CORNER` |

A fourth, with a current-steering stop, failed outright (isrc-steering-kill).

The slope spread alone no longer explains the figure. In attempt 3 the slope of u1 at the crossing differs by 9% at tt and 6% at fast between the longest and the shortest transfer, and the static crossing current by 6 to 9% over the u1 range. With Vx overshooting by 10 to 20 mV at the S edge, that spread moves the step by well under 1 mV, about 0.1 %FS. The residuals of attempt 3 at tt instead follow where a step starts. Steps from the reset level read 3 to 6 mV high and steps from a previous transfer 3 to 6 mV low, and a fit gives 2.9 mV of residual per volt of starting level. Each held value is read at the S edge while u1 is still rising (the source stops 0.3 to 0.8 ns later through MPz on pg), and the reading leaves Vx's own parasitic out of the correction, so the error of one reading enters two steps with opposite signs. Attempt 2, with the lowest slope at the S edge, read best.

At slow one p1 of reset does not bring u1 back to vmid between groups (int_ctrl's reset switches are minimum size), so the groups start off level and u1 reaches 0.09 and 1.41 V, outside the range the source is designed for. That accounts for the larger figure there.

The row stands in signoff/pending with 1.46 %FS at tt as its best figure on the committed design.
