# zcd: detector delay set the integrator offset

The first whole-modulator run at typical gave an input estimate 0.09 to 0.10 above the input at 0, 0.4 and 0.8, against the 0.05 limit of the function row. Cs1 leaves Vx1 when S opens, so everything that moves Vx1 between the crossing and that instant enters the input times one. The crossing slope at Vx1 was about 25 mV/ns, but the detector took about 1.15 ns from the crossing to the midpoint of sz, and the input-referred offset came to 41 mV.

Most of the delay sat in the second stage. With the diff-to-single devices at L = 0.3, cmp took 0.65 ns to fall from the balance of the first stage to its midpoint. The first stage ran at 160 uA.

The fix, found by sweeping the detector and the charge source in the first-integrator step bench:
- Second stage at minimum length (MNm 8/0.15, MPm 16/0.15).
- First-stage tail at 40 times the bias line, 400 uA, switched on only in the detector's own transfer phase (power-detector-tails).
- M4b at 57 fingers of M4 with NMOS mirror gain 7 and an 80 uA tail, so the crossing current drops to about 10 uA while the full-scale step still ends 2.8 ns before the phase at typical.

The offset from the drift of alternating-bit pairs fell from 40.7 mV to 14.7 mV at typical. The slow corner still misses the charge margin with these sizes, which is listed in signoff/pending.

Two later changes moved the offset further. The PMOS halves of the S switch went from W = 4 and 2 to W = 1 (s-switch-charge), and the diff-to-single stage was cut to 2/0.15 and 4/0.15 for power (power-detector-tails). The int1_linearity offset at typical is now 11.2 mV.

The offset at fast (33.5 mV) was later taken up by an early trip of the first detector (zcd-early-trip).
