# isrc: mirror lag at the crossing

The static crossing current is 12.3 to 20.0 uA over the corners, but in the charge bench the current at the crossing is 30 to 67 uA, and the slope at the crossing is 65 to 177 mV/ns against a target of 35 mV/ns. This is not fixed in this cut.

Every stage of the block is still catching up when vx reaches vcmx. At tt, at the crossing of a full-scale step:

| Node | Transient | Static |
|---|---|---|
| M4 drain current | 4.4 uA | 2.9 uA |
| MN2 drain current | 32 uA | 16 uA |
| out current | 47.9 uA | 16.2 uA |

At slow the out current is 30 uA against 12.3 uA static. Near vcmx M4 is in weak inversion, so its current is still falling steeply with vx at the crossing, and the mirror nodes run at the lowest current of the whole approach there. nd carries MN1, MN2 and Ckn on about 3 uA, and pg carries two 33 x 0.55 um gates on about 16 uA.

The first cut, with a 30 uA tail and PMOS gain 2, crossed at 34 mV/ns at tt with 14 uA at the crossing, but it needed 5.16 ns to get there. The charge-time budget took precedence.

The slope differs between steps: 114 and 112 mV/ns (full and small) at tt, 65 and 74 mV/ns at slow, 177 and 154 mV/ns at fast. Any delay between the crossing and the instant the sampling capacitor leaves vx turns this difference into an input-dependent error, so the integrator benches must show its size.

Later cuts shortened the output mirror to 8/0.15 (pg follows nd), and the crossing current was then set by a 1:57 split at NMOS gain 7, about 10 uA. The offset that this lag caused is in zcd-delay-offset.

The reworked source (doc/isrc.md) starts its tail with the preset, keeps a standing current in the NMOS mirror and gives the mirrors gain 2 each at small nodes. The slope of u1 at the crossing of the longest and shortest transfers is now 152 and 165 mV/ns at tt, 64 and 86 at slow and 250 and 235 at fast (int1_step, commit ae0cbb2), a ratio of 0.94 to 1.33 against 5.7 before. The mirrors still lag the falling current, so the slope is three to seven times what the static crossing current gives.
