# isrc: slow start of the mirrors

The first sized cut (30 uA tail, NMOS gain 5, PMOS gain 2, pair bulks on cs) took 4.02 ns to the crossing for a full-scale step and 6.15 ns for the small step (u0 = 0.25 V) at tt, and 5.04 ns and 6.71 ns at slow. About 1.6 ns of the full step and 4 ns of the small step at tt passed after e rose before any output current flowed. M5's gate (pg) must fall about 1 V before a pfet_01v8 at L = 0.5 conducts, and with PMOS gain 2 it was discharged by half the output current. For the small step vx starts at 0.69 V, where M4 takes only part of the tail, and nd had to be charged from ground by that current.

The fixes:
- PMOS mirror gain 1 and NMOS gain 5 with a 60 uA tail, so pg is discharged by the full output current.
- Pair bulks on vdd, which takes the well capacitance off cs.
- Ckn, about 9 fF from e to nd, which lifts nd towards MN1's threshold as e rises.

The block now reaches the crossing in 2.29 ns (full) and 2.45 ns (small) at tt and in 2.95 ns and 2.74 ns at slow. A 133 fF kick capacitor from eb onto pg was also simulated. It cut the full step to 1.99 ns at tt (2.28 ns without it in the same run set), but the crossing slope rose from 117 to 182 mV/ns and split from the small step's 122 mV/ns, so it was not kept.

Ckn is gone in the reworked source. The tail now starts with the preset, so the pair and the NMOS mirror have settled at the preset level of vx when e rises, and a standing current keeps nd biased between transfers (isrc-preset-fight, isrc-standing-current).
