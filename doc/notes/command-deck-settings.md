# command benches: decks ran without signoff's ngspice settings

meas/deck.py composed and ran the decks of command benches with a .spiceinit that held only `set num_threads=1`. signoff runs its own deck benches with ng_nomodcheck, norefvalue and ngbehavior=hsa as well, and so does bench/run_corner.py. The same model_steps and zcd_noise decks, on the same header and netlists at typical, then gave different fits:

| Figure | num_threads only | with signoff's settings |
|---|---|---|
| A1 | 0.50263 | 0.50289 |
| OFF1 | -0.00428 | -0.00490 |
| SAMPLE1_C2 | -0.00191 | 0.00001 |
| CROSS2_C3 | 0.01187 | -0.00675 |
| detector 1 input noise (uV rms) | 257.6 | 264.1 |

The fix is that deck.run writes the same settings as signoff, so a command bench simulates the circuit that the deck benches simulate. Both columns are from `make model CORNER=tt` on this branch after main was merged (the first before the fix, the second after it), and the second matches the run of commit a14680f, which wrote its own settings.
