# function: the stop error moved hot at low supply with the passives high

The crossings had last been run on the schematic at an input of 0 (commit 94d1051). Run on the extracted integrator1 with the agreement bench (`signoff sim` at the crossing corners, commit f52e1f5), the whole modulator missed the function row at 1.71 V, 85 C with the passives high:

| Corner | dc_error at -0.8, -0.4, 0 (FS) |
|---|---|
| ff, 1.71 V, 85 C, passives high | 0.067, 0.070, 0.072 |
| ss, 1.71 V, 85 C, passives high | 0.053, 0.056, 0.058 |

The inputs at +0.4 and +0.8 were stopped once these had failed. The error was a steady offset of the estimate, with no flag or overload reset.

## Cause

A scratch copy of int1_step that also saved both plates of Cs1 gave, for its four full-scale transfers, where Cs1's top plate was left against vcmx once the bottom plate had settled. That is the stop error referred to the input. Its mean was -2.7 mV at tt, -7.9 mV at slow and +4.6 mV at fast, but -20.9 mV at ff and -18.6 mV at ss, 1.71 V, 85 C with the passives high. Three terms of the stop moved the same way there:
- Cs1's charging current drops across the S switch, and Cs1 leaves with that drop when S opens. Its NMOS half has its gate at vdd and its source near 0.85 V, so the drop grew at 1.71 V and in the heat (38 to 46 mV against 27 mV at tt).
- The detector's early trip came from its unbalanced input pair (MPi2 20 against 16). A DC sweep of the detector put the trip 23 mV below vcmx at slow, 38 mV at tt and 41 to 45 mV hot, so it grew with temperature.
- High capacitors lower the crossing slope, and with it the overshoot of the stop delay that the other two take up.

## Fix

- The detector compares Vx with vtrip, 25 mV below vcmx, from four equal poly units between vcmx and vmid in each integrator, so most of the early trip no longer moves with temperature. MPi2 goes to 17.2, which adds 3 to 10 mV (the zcd_delay deck).
- The S switch's detector half widens to MNsz 4 and MPsz 2, which lowers its drop and the drop's supply dependence.
- The trip reference is drawn left of the switch row, with vtrip on metal4 and vmid on metal5; DRC and LVS are clean.

## Attempts

All on the extracted integrator1. The first three were simulated by editing the extracted netlist or drawing the variant in a scratch tree.

| Attempt | Change | Result |
|---|---|---|
| 1 | MNsz 6, MPsz 2 | mean stop error -12 to +8 mV over seven corners and crossings; not enough at ff hot |
| 2 | as 1, detector second stage doubled, MPi2 19 | agreement bench: 0.040 FS at ss, -40 C, passives low, -0.039 at ff hot (x = 0); 0.2 mW more at fast, so rejected |
| 3 | MNsz 4, MPsz 2, MPi2 19, drawn | charge_margin_mismatch at slow 1.32 ns, below 1.5, so rejected |
| 4 | the fix above, drawn | agreement bench dc_error, worst of five: 0.041 at fast, 0.033 at ff and at ss hot with the passives high, 0.017 at ss cold with the passives low; int1_step at slow 2.37 ns, ten seeds 2.03 to 2.66 ns |

Attempt 4's figures come from `signoff sim` of the agreement bench in a scratch tree of commit 7de7f73's circuit. The recorded crossing figures are those of `make crossings` in doc/crossings.md, and the corner figures those of the README.

The fast corner moved from 0.016 to 0.041 FS. The fix trades the large early trip, which tracked the faster overshoot at fast, for one that holds over temperature, so the remaining spread of the stop error is the overshoot's own, which follows the crossing slope.

The clean-clone run of .ci/run on commit 1bc5da1 gives the function row 0.0003 to 0.017 FS at tt, 0.010 to 0.024 at slow and 0.027 to 0.041 at fast, and the charge margin 2.37 ns at slow with 2.03 to 2.66 ns over the ten seeds. The open rows moved: linearity from 0.61, 1.04 and 0.97 %FS to 0.91, 1.43 and 0.93 %FS at tt, slow and fast, wakeup from 0.97, 1.51 and 0.78 % to 1.01, 1.96 and 0.66 %, and the model SNDR from 61.64, 58.32 and 59.32 dB to 60.38, 58.81 and 58.61 dB (note int1-linearity-open).
