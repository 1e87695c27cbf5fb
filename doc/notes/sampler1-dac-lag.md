# sampler1: Cs1 left short of its charge through the DAC switches

On commit 619954c the function_typ row read 0.050 FS at tt and an input of 0.8, against 0.05, and int1_linearity gave an offset of -13.6 mV at tt. We read the held u1 steps of that modulator record (`signoff sim signoff/pinsig.toml modulator --corner tt --at xin=0.8`) against a1 (x - d). The error of a step, referred to the input, was -22.2 mV for d = +1 and -6.9 mV for d = -1, and the input estimate misses by their mean weighted with the share of each bit. So most of the miss at 0.8 came from the steps on vrefp.

Vx1 stood 28.6 mV (d = +1) and 31.1 mV (d = -1) above vcmx at the S edge, so the early trip and the overshoot alone would have given a positive offset. A copy of the modulator deck that also saved both plates of Cs1 and the reference pins (40 cycles, tt at 0.8 and fast at -0.8) showed where the rest went:

- While the source drives u1 towards the crossing, about 18 uA flows through Cs1 at tt. It drops 19 mV across the S switch and, on the bottom plate, 18 to 20 mV across the vrefp switch (PMOS 10/0.35 beside an NMOS 1/0.15 with only 0.65 V of drive) but only 6 mV across the vrefn switch (NMOS 4/0.15).
- The voltage across Cs1 freezes when S opens. The bottom plate then settles to the reference and the top plate falls with it, so Cs1 leaves with its top plate 20 mV (d = +1) or 7 mV (d = -1) below vcmx, 40 to 50 mV below Vx1. That shortfall enters the input times one.

The sampling half of the cycle is not the cause: the charge on Cs1 at the end of p1 is within 2.4 mV of C (vcmx - vin) at tt.

We widened the DAC switches in sampler1 to MPrp 40/0.35 (4 fingers) and MNrn 12/0.15 (4 fingers). They open after S, so their channel charge reaches only the bottom plate and never Vx1. The S switch keeps its size, because its own charge goes onto Vx1 (s-switch-charge).

Step errors from the same probe deck, input-referred (the slow and fast runs after the change had 300 fF on u2, note int2-start-overload):

| Corner, input | DAC drop, vrefp / vrefn side (mV) | d = +1 (mV) | d = -1 (mV) |
|---|---|---|---|
| tt, 0.8, before | 18.4 / 5.7 | -22.1 | -6.8 |
| tt, 0.8, after | 5.0 / 2.0 | -4.9 | -2.0 |
| fast, -0.8, before | 23.8 / 9.3 | -16.8 | +0.5 |
| fast, -0.8, after | 6.5 / 3.2 | -1.1 | +8.2 |
| slow, -0.8, after | | -11.8 | -10.1 |
| slow, 0.8, after | | -11.5 | -7.9 |

The drop across S is still about 20 mV at every corner, and with the detector's delay it sets the offset that is left.

`signoff run signoff/pinsig.toml` on the commit that adds this note, schematic:

| Row | Bench, figure | tt | slow | fast |
|---|---|---|---|---|
| function_typ, function | modulator, dc_error (FS), five inputs | 0.0013 to 0.0102 | 0.025 to 0.028 | 0.010 to 0.020 |
| offset | int1_linearity, offset_mv | 0.1 | -11.3 | 9.4 |
| | int1_linearity, gain_error_pct | -0.27 | 0.11 | -0.004 |

On commit 619954c function_typ read 0.0195 to 0.0502 and the offset -13.6 mV at tt.
