# sampler1: PMOS half of the S switch added to the offset

The first offset estimates read Vx1 at the midpoint of the sz edge, and they were two to four times the offset that the modulator showed. The S transmission gate opens in two steps. Its PMOS half turns off first on zb and injects its channel charge into Vx1 and the top plate of Cs1, then the NMOS half turns off on z. Vx1 jumps by 20 to 30 mV between the two edges. The benches now read u1 less Vx1's distance from vcmx (the charge that Vx1 holds), which is independent of where Vx1 stopped.

With the PMOS halves at W = 4 (MPsz) and W = 2 (MPsp), the int1_linearity offset at typical was 20.3 mV. At W = 1 for both it is 12.8 mV, with the linearity figure unchanged (0.82% against 0.86%). Doubling the NMOS half instead made the linearity worse (1.53%).
