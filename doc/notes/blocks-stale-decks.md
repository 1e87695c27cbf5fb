# block decks: loads, ranges and windows behind the circuit

The decks of bench/blocks were run by no target while the circuit moved, and three of them no longer measured what they named.

- zcd_delay ramped the detector's input from 0.835 to 0.865 V to find its trip point. Since the first detector's vcmx device is wider than its Vx device (note zcd-early-trip), the detector trips 17 to 39 mV below vcmx on a 1 mV/ns ramp, so z was already low at the start and both trip measures failed. The ramp now runs from 0.80 to 0.88 V and back. Its load on z and zb was also the first cut's (two transfer NMOS, a 2 um kill PMOS, an and4_1 with z on D of the flop) and is now the first integrator's own: the sampler1 S switch, the source's 8/0.15 kill switch, int_ctrl's and4_2 and the clock of its flop, and the sampler2 S1 driver.
- isrc_charge loaded u with Cs2 drawn as two 3.35 um squares (about 50 fF), but Cs2 is two 5.4 um squares (125 fF). With the real Cs2 the full-scale step at typical takes 2.01 ns from e to the crossing instead of 1.49 ns, and crosses at 104 mV/ns instead of 163 mV/ns.
- latch_decide read the hold of d from 0.95 ns after each decision, inside the output edge at slow (0.91 ns from clk), and showed a 219 mV droop that was the edge itself. The windows now start 5 ns after the decision, and read 0.12 mV at slow. The deck also loaded db like d, while db only drives its wire in pinsig.

ctrl_sequence still measured what it named. Its rst check had already been turned to the or-gate path of note ctrl-reset-pin, and it now checks the sequence in clock cycles on the block's ports (doc/blocks.md). `make blocks` runs every deck at three corners, so a deck that falls behind the circuit again fails on its failed measures.
