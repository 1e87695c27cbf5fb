# int1_linearity: the row stays open after seven attempts

The first cut gave 0.93 %FS at tt and 1.96 %FS at fast. Three reworks of the charge source were run through the int1_linearity deck and meas/linearity.py as they stand:

| Attempt | Change | inl_pct | offset_mv | Run |
|---|---|---|---|---|
| 1 | tail started with the preset, pair 20/0.35 at 1:24, output self-cascode at L = 0.25 | 1.27 (tt) | 13.4 | scratch deck with the candidate netlists, tt |
| 2 | as 1 with gain-2 mirrors at L = 0.15, each side self-cascoded | 0.81 (tt) | 9.4 | scratch deck with the candidate netlists, tt |
| 3 | as 2 with a 5 uA standing current and the early-tripping detector (commit ae0cbb2) | 1.46 (tt), 4.22 (slow), 1.71 (fast) | -5.0, -12.4, 9.5 | `signoff sim signoff/pinsig.toml int1_linearity --corner CORNER` |
| 4 | as 3 with sampler2's u1 switch opened after S and reset switches that settle in one p1 (commit 365ab0a) | 0.69 (tt), 1.56 (slow) | -13.6 (tt) | `signoff run signoff/pinsig.toml` on commit 619954c |
| 5 | as 4 with the wider DAC switches of sampler1 and the NMOS mirror at L = 0.3 | 0.54 (tt), 0.73 (slow), 0.67 (fast) | 0.1, -11.3, 9.4 | `signoff run signoff/pinsig.toml` on commit b6b0f19 |
| 6 | as 4 with the tail steered rather than switched (isrc-tail-kick) | not run: the charge margin at slow fell to 1.34 ns | | int1_step at tt and slow, `bench/run_corner.py`, scratch copy of commit 619954c |
| 7 | as 5, drawn and extracted, with the shorter preset, the 133 uA tail, output mirror gain 1.5 and MPi2 20/0.35 (int1-layout-margin, function-extracted-offset) | 0.61 (tt), 1.04 (slow), 0.97 (fast) | -5.9, -10.7, -1.8 | `signoff sim signoff/pinsig.toml int1_linearity` on commit fdda136, extracted integrator1 |

A rework with a current-steering stop failed outright (isrc-steering-kill).

The slope spread alone no longer explains the figure. In attempt 3 the slope of u1 at the crossing differs by 9% at tt and 6% at fast between the longest and the shortest transfer, and the static crossing current by 6 to 9% over the u1 range. With Vx overshooting by 10 to 20 mV at the S edge, that spread moves the step by well under 1 mV, about 0.1 %FS. The residuals of attempt 3 at tt instead follow where a step starts. Steps from the reset level read 3 to 6 mV high and steps from a previous transfer 3 to 6 mV low, and a fit gives 2.9 mV of residual per volt of starting level. Each held value is read at the S edge while u1 is still rising (the source stops 0.3 to 0.8 ns later through MPz on pg), and the reading leaves Vx's own parasitic out of the correction, so the error of one reading enters two steps with opposite signs. Attempt 2, with the lowest slope at the S edge, read best.

In attempt 3 at slow one p1 of reset did not bring u1 back to vmid between groups (int_ctrl's reset switches were minimum size until attempt 4), so the groups started off level and u1 reached 0.09 and 1.41 V, outside the range the source is designed for. That accounted for the larger figure there.

Attempt 5 came from the fixes of the offset (sampler1-dac-lag) and of the slow charge margin under mismatch (isrc-mirror-mismatch), not from work on this row. At slow its u1 stays within 0.19 to 1.25 V. Cs1 still separates about 20 mV short of Vx1 through the S switch, and that drop follows the crossing slope of each step, as the overshoot does.

The row stands in signoff/pending with 0.54 %FS at tt as its best figure on the committed design.

The wakeup row shares the cause, and its figure moved with the same attempts:

| Attempt | step_error_pct tt / slow / fast (%) | Run |
|---|---|---|
| first cut | 1.62 / 1.07 / 1.96 | `signoff run signoff/pinsig.toml` on commit 254aa65, schematic |
| 3 | 1.66 / 1.62 / 2.34 | `signoff sim signoff/pinsig.toml wakeup` on commit ae0cbb2 (wakeup-held-read) |
| 4 | slow 1.40 | `signoff run signoff/pinsig.toml` on commit 619954c |
| 5 | 0.45 / 1.53 / 0.30, with the calibrated node ratio | `signoff run signoff/pinsig.toml` on commit b6b0f19 (wakeup-node-ratio) |
| 7 | 0.97 / 1.51 / 0.78 | clean-clone run of .ci/run on commit dbd319c, extracted integrator1 |

Its best figure at slow is 1.40 % with the fixed node ratio and 1.51 % with the calibrated one, against 1 %, and it stands in signoff/pending with the linearity row.

The trip reference and the wider S switch that held the function row at the hot crossings (note crossing-hot-offset) moved both rows the wrong way. In the clean-clone run of .ci/run on commit 1bc5da1 linearity reads 0.91, 1.43 and 0.93 %FS and wakeup 1.01, 1.96 and 0.66 % at tt, slow and fast. The narrower S switch had dropped more of Cs1's current, which grows with the crossing slope as the overshoot does, so it took up part of the slope-dependent stop error; the wider switch leaves more of that error in the steps. Both rows stay open with these figures.

Three later attempts on the S switch's sizes, to bring wakeup at typical back within 1 %, each lost a row that holds or missed at typical, so the switch stays as it is (note wakeup-switch-size).
