# isrc: NMOS mirror mismatch set the slow charge margin

On commit 619954c the ten fixed-seed samples of charge_margin_mismatch gave 1.07 to 3.80 ns at slow, and sample 4 missed the 1.5 ns row (`signoff sim signoff/pinsig.toml int1_step --corner slow`). The nominal margin was 2.84 ns. In sample 4 Vx1 crossed vcmx 1.43 ns later than in the nominal run and u1 crossed at 42 mV/ns instead of 64 mV/ns, so the source delivered about a third less current near the crossing. The detector's share of the loss was 0.34 ns.

The kit's mismatch coefficients make the minimum-length mirrors the suspects: the threshold spread of a pair is 7.5 mV for MN1 2/0.15 against MN2 4/0.15 and 6.5 mV for MP1 8/0.15 against M5 16/0.15, against 4 mV for M4 against M4b. We reran sample 4 alone (its deck from that run, with the sizes edited in cells.spice, the same seed and the same order of devices), each case with the wider DAC switches of sampler1-dac-lag:

| Case | Margin of sample 4 (ns) | Slope of u1 at the crossing (mV/ns) |
|---|---|---|
| DAC switches only | 1.14 | 42 |
| and MP1 16/0.3, M5 32/0.3 | 1.15 | 42 |
| and MN1 4/0.3, MN2 8/0.3 | 2.67 | 61 |
| and both mirrors | 2.91 | 65 |

The NMOS mirror carries almost all of the spread. MN1 is now 4/0.3 and MN2 8/0.3 (2 fingers), four times the area at the same W/L, and the PMOS mirror stays at minimum length so that pg stays a small node. MN1b was left at 64/0.15.
