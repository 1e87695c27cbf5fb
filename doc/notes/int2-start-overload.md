# integrator2: the latch misread u2 after a reset at fast

On commit 619954c the modulator bench at fast and an input of -0.8 failed with only 74 transfers after the last reset (`signoff sim signoff/pinsig.toml modulator --corner fast --at xin=-0.8`). The record shows the integrators released at 110.4 ns, an overload reset at 250.2 ns and a second release at 270.3 ns. The overload flags were true ones:

- The first two INT1 transfers both had d = +1, which took u1 to 0.04 V (-1.78 units).
- u2 then integrated that u1 down for five cycles until it reached ground. At 220 ns the second detector never reset after the preset, and at 240 ns, with u2 below ground, it reset and flipped back inside the preset. int_ctrl flags both, and ctrl reset the loop.

The second decision was the fault. After the first INT2 transfer the held u2 was -0.334 units, but the latch read u2 at -0.017 units. The latch decides while Vx2 still rests above vcmx (102 mV at fast on average), so u2 reads high by 1.09 (Vx2 - vcmx), 0.25 to 0.32 units. The kickback of the latch adds another 20 mV at fast (latch-kickback). The reset level of u2 is vmid, so this offset of the quantizer acts in full on the first decisions. An ideal loop from reset with d = +1 first, as the latch's kick makes it, stays within 1.05 units of u1 for quantizer offsets from 0 to 0.25 units at every input between -0.8 and 0.8, and goes to 1.7 units at 0.35.

Vx2 rests high because u2 is the light node of the two integrators and the detector's delay acts on a steep crossing. We raised the MIM load on u2. Runs of a 40-cycle copy of the modulator deck with the new first-integrator sizes gave:

| u2 load (fF) | u2 read high by, fast, -0.8 (units) | Second decision at fast, -0.8 | INT2 opening before p1 falls, slow, -0.8 and 0.8 (ns) |
|---|---|---|---|
| 150 | 0.18 to 0.31 | +1, overload at 250 ns | |
| 300 | 0.16 to 0.18 | -1 | 3.10 or more |
| 450 | 0.08 to 0.10 | -1 | 1.96 or more |

u2 now carries 375 fF (xcu2 13.5 by 13.5 um). The 450 fF case ends the longest INT2 transfers at slow within 2 ns of the phase end, with no mismatch run behind it, so it was not taken.

With 375 fF, `signoff run signoff/pinsig.toml` on the commit that adds this note gives:
- fast, -0.8: Vx2 rests 43 mV above vcmx on average (102 mV before), u2 reads 0.11 to 0.14 units high over the first transfers, the second decision is -1, and the integrators are released once (82 transfers, dc_error 0.0196).
- slow, five inputs: INT2 opens 2.14 ns or more before p1 falls, the least at 0.8.
- int2_step_error stays between 0.002 and 0.006 at every corner and input.
