# integrator1: the full-scale step does not finish at the slow corner

In the int1_step bench of the signoff run on 2026-12-23 the charge margin is 2.88 ns at tt and 5.03 ns at fast, but -0.58 ns at ss, 1.71 V, -40 C, and all ten mismatch samples at slow miss as well. At slow the preset takes 1.6 ns against 1.1 ns at tt. A waveform of the same step in an earlier cut with the same tail, split and mirror gain (read in a slow int1_step run while sizing) shows u1 climbing at only 20 to 50 mV/ns over its last 300 mV. The charge source is then running close to its crossing current of about 10 uA, since the M4/M4b split falls gently over the last few hundred millivolts of Vx1. In that run Vx1 was still 2 mV short of the crossing when the phase ends, so the detector never flips and the phase ends the charge.

Not fixed in this cut. A larger crossing current would recover the margin but raises the offset at tt and fast (zcd-delay-offset), so the fix needs a source whose current stays high closer to the crossing, or a shorter preset at slow. The row stands in signoff/pending.

Fixed by the reworked source (doc/isrc.md). On commit ae0cbb2 `signoff sim signoff/pinsig.toml int1_step --corner slow` gives 2.78 ns, and its ten fixed-seed samples 1.81 to 3.80 ns (isrc-standing-current).
