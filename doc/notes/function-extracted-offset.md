# function: the drawn integrator moved the offset

With integrator1 drawn and extracted, `signoff run signoff/pinsig.toml` (commit 3eee800) failed function_typ and function: the input estimate was 0.047 to 0.061 FS off at tt and 0.089 to 0.099 FS off at fast, while slow stayed within 0.005 FS. The error hardly changed with the input, so it is the integrator's offset (offset_mv 21.9 at tt, 40.3 at fast, -3.5 at slow). The same circuit on its schematic gave 0.0007 FS at tt and 0.028 FS at fast for an input of -0.8.

Cause. On the extracted netlist the detector takes longer from the crossing to sz (doc/layout.md, where the margin goes), and Vx1 keeps rising for that time before S takes Cs1 off it. The travel is the slope of Vx1 times the extra delay, and it is largest at fast, where the slope at the crossing is steepest. The 133 uA tail of the slow-margin fix (int1-layout-margin) steepened the slope further.

Fix. The output mirror's gain goes from 2 to 1.5 (M5 12/0.15, M5c 6/0.5), which lowers the slope at the crossing, and the detector's vcmx input MPi2 goes from 18/0.35 to 20/0.35, so it trips earlier. The modulator at an input of -0.8, the worst input at tt and fast, and int1_step at slow, all on the extracted integrator1 (`signoff sim signoff/pinsig.toml modulator --at xin=-0.8` and `int1_step --corner slow`, scratch trees of commit 7c3fa73 with the sizes below, DRC and LVS clean):

| Variant | dc_error tt | dc_error slow | dc_error fast | Margin slow (ns) | Ten samples at slow (ns) |
|---|---|---|---|---|---|
| MPb 12/1, M5 16, MPi2 18 (3eee800, extracted) | 0.061 | 0.003 | 0.099 | 2.90 | 2.23 to 3.40 |
| the same on the schematic | 0.0007 | | 0.028 | | |
| MPb 16/1, M5 16, MPi2 18, s25 cell | 0.043 | | 0.071 | | |
| MPb 16/1, M5 16, MPi2 18, s50 cell (as first drawn) | 0.045 | | 0.072 | | |
| MPb 16/1, M5 12, MPi2 18 | 0.010 | 0.001 | 0.025 | 1.09 | |
| MPb 16/1, M5 16, MPi2 20 | 0.015 | 0.015 | 0.032 | 2.47 | 1.69 to 3.02 |
| MPb 12/1, M5 12, MPi2 20 (taken) | 0.009 | 0.016 | 0.002 | 2.16 | 1.70 to 2.74 |

The variant taken centres the offset over the three corners and lowers the slope ratio of int1_step at slow from 2.43 to 1.67. It leaves the least charge margin under mismatch of the variants that meet the row, 1.70 ns at worst against 1.5 ns, so a later change that slows the charge must be checked against the ten samples first.
