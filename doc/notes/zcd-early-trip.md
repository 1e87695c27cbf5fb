# zcd: the stop delay set the offset at the fast corner

In the first cut the int1_linearity offset was 11.2 mV at tt and 33.5 mV at fast, which took the function row at fast to 0.085 FS. The offset is the distance Vx travels past vcmx before S opens, and at fast the source crosses fastest.

The first detector's pair is now unbalanced, with MPi2 (the vcmx side) at 18/0.35 against 16/0.35 for MPi1, so the detector flips about 10 mV before Vx reaches vcmx. With the reworked source, `signoff sim signoff/pinsig.toml int1_linearity` gives an offset of -5.0 mV at tt and 9.5 mV at fast on commit ae0cbb2. The trip also comes earlier in the slow approach, which helps the charge margin there.

The shift is a fixed design value, not a trim, and the offset row still reports what is left. The same detector cell serves the second integrator, whose offset the loop suppresses behind the first integrator.

Once integrator1 was drawn, the extracted detector took longer from the crossing to sz and the offset grew again at tt and fast, so MPi2 went to 20/0.35 together with a lower output mirror gain in the charge source (note function-extracted-offset).
