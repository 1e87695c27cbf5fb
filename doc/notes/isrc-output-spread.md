# isrc: crossing current moved with the output voltage

In the first cut, with MP1 and M5 at L = 0.35, the crossing current fell from 10.6 uA at out = 0.25 V to 8.5 uA at out = 1.25 V at tt, a spread of 22%. Only M5 sees the output, and at 1.71 V its Vsd swings from 1.46 V to 0.46 V over the output range, so its DIBL shows directly in I_x. At L = 0.5 the spread was 10.6% at tt and 12.1% at slow. L = 0.55 (W = 33, 6 fingers) gives 8.5 to 9.9% over the four corners. Longer devices were not taken because the pg node, already the slowest node in the block, grows with L squared at a given current.

The mirror lag at L = 0.55 cost more than the spread (isrc-crossing-lag, zcd-delay-offset), so MP1 and M5 went back to 8/0.15. The spread of the crossing current over the output range is not measured on its own in the current cut. It shows in the int1_linearity figures.

The reworked source self-cascodes both sides of the output mirror with lvt devices under the L = 0.15 mirror devices (isrc-cascode-peak). bench/blocks/isrc_static.sp gives a spread of 6.4% at tt, 5.7% at slow and 8.6% at fast from u = 0.25 V to 1.25 V.
