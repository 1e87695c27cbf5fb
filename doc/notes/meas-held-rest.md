# int1_linearity: the held state was read where it still moved

The first held-output reading (meas-held-output) took u1 - (Vx1 - vcmx) at the instant the S drive fell through vdd/2. There the S switch is still injecting charge and the source is still being killed, so both nodes move by several millivolts within the next nanosecond. It also left out Vx1's own capacitance Cp. Read from the same record 0.5 to 2 ns later, or with Cp counted as 5 to 15% of Cf1, the linearity figure ranged from 0.78 to 1.8 %FS.

Once S has opened and the source is off, the charge Cf1 (Vx1 - u1) plus the charge on Cp is fixed, so u1 and Vx1 move together along a charge line u1 = F(Vx1 - vcmx) + const with F'(0) = 1 + Cp/Cf1. The held state is the u1 on that line with Vx1 at vcmx.

The fix:
- Every state is read at rest: at the end of its transfer phase, or 1.5 ns after the last switch on Vx opens if that is later. Reset must stay low until then, or the measurement fails.
- int1_linearity runs a short second transient in which 20 fF from a bench source steps u1 twice (+0.2 V and -0.15 V at the source, 3.3 ns each) during the p1 phase after the first transfer. The capacitor is 1e-21 F in the measured run. The post fits F to the state at the end of that transfer and at the end of each step.
- The modulator and wakeup benches can't reach u1 or Vx from the bench, so they use Cp/Cf = 0.09 for both integrators. The calibration run alone gives 0.0857 for Vx1 at typical, 0.0763 at slow and 0.0992 at fast (reltol 1e-4), and the latch kickback on u2 while Vx2 floats gives 0.09 to 0.10 at typical.

Figures at typical, from `signoff sim signoff/pinsig.toml int1_linearity --corner tt` at commit 42062f9, still at the first cut's default tolerance (reltol 1e-3) so that they compare with the first cut's 0.93 %FS:

| Reading | inl_pct (%FS) |
|---|---|
| at rest, calibrated (Cp/Cf1 = 0.0871) | 0.940 |
| 1.0 / 1.5 / 2.0 / 3.0 ns after the opening | 0.954 / 0.941 / 0.941 / 0.940 |
| at rest, Cp/Cf1 forced to 0 / 0.05 / 0.10 / 0.15 | 1.37 / 0.75 / 1.08 / 1.73 |

The reading no longer depends on where it is taken, but it depends strongly on the ratio: 0.01 in Cp/Cf1 moves inl_pct by about 0.1 %FS, because Vx1 rests 18 to 80 mV above vcmx depending on the step. At the bench's own tolerance (reltol 1e-4, note bench-accuracy) the same run gives 0.905 %FS with Cp/Cf1 = 0.0857 at commit c272cf1. A scratch run with the clocks stopped after the first transfer and 6 ns dwells gave 0.0878 over rest levels of 21 to 85 mV, 0.0007 above the bench's calibration, which is worth about 0.007 %FS.

The same error was larger in the second integrator's check. The modulator bench read u2 at INT2's opening, while Vx2 rests 44 to 73 mV above vcmx, and it took u1 at INT1's opening rather than the level that Cs2 kept. With u2 held and u1 taken from Cs2's bottom plate once S1 has opened, int2_step_error at typical fell from between 0.032 and 0.041 to between 0.0049 and 0.0065 (five inputs, the same records of commit 7140a8a). dc_error moved by at most 0.0016, since it reads u1 only at both ends of 80 steps, and it changes by less than 0.0001 for a ratio between 0.05 and 0.13. Over that range int2_step_error moves from 0.0048 to 0.0082 and the wakeup figure from 1.66 to 1.97 %.
