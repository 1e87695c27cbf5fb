# benches: simulator accuracy per bench

The first cut set no simulator options, so every bench ran at ngspice's default reltol of 1e-3 with a maximum step equal to the 0.1 ns tstep. That tolerance allows about 1 mV on u1, while the linearity limit is 0.4 mV (0.1% of the 0.4 V step span). At the default, int1_linearity read 0.940 %FS, and one setting tighter it read 0.877 %FS, so the figure was not converged.

Each deck now carries its own options line, and each setting was checked by tightening reltol by ten and halving the time step once more. All runs are at typical on the same netlists, with the held reading of meas-held-rest.

| Bench | Options | Figure | At the bench's setting | Tightened once more | Move |
|---|---|---|---|---|---|
| int1_step | reltol=1e-4, tstep 0.1 ns | charge_margin_ns | 2.947 | 2.943 (1e-5, 0.05 ns) | 0.004 |
| int1_linearity | reltol=1e-4, tstep 0.1 ns | inl_pct (%FS) | 0.877 | 0.863 (1e-5, 0.05 ns) | 0.014 |
| int1_linearity | | offset_mv | 9.11 | 9.56 | 0.45 |
| int1_linearity | | node_ratio | 0.0857 | 0.0858 | 0.0001 |
| wakeup | reltol=1e-4, tstep 0.1 ns | step_error_pct (%) | 1.247 | 1.256 (1e-5, 0.05 ns) | 0.009 |
| sleep | default reltol, tstep 0.1 ns | idd_ua | 0.0179 | 0.0116 (1e-4, 0.05 ns) | 0.006 |
| modulator, x = 0 | default reltol, tstep 0.1 ns | dc_error (FS) | 0.0199 | 0.0214 (1e-4, 0.05 ns) | 0.0015 |
| modulator, x = 0 | | int2_step_error (FS) | 0.0055 | 0.0023 | 0.0032 |
| modulator, x = 0 | | power_mw | 1.560 | 1.556 | 0.004 |

Between the default and reltol=1e-4 alone, at the same 0.1 ns step, inl_pct moved by 0.063 %FS, and halving the step at reltol=1e-4 moved it by another 0.010 %FS. At the default tolerance the charge margin read 2.892 ns, 0.05 ns short. The wakeup figure read 1.693 % at the default tolerance, 0.45 % away from the converged value, because every step error moves the bit pattern and with it the u1 levels that the steps visit. The modulator's and the sleep bench's figures sit far inside their limits and move by less than a tenth of them, so those benches keep the default tolerance, which halves the modulator's CPU time against reltol=1e-4.

All decks use the KLU solver (`.options klu`). The ngspice 45 build here falls back to Sparse 1.3 unless a deck asks for KLU, and Sparse took 40% more CPU time on the modulator.

Commands: `signoff sim signoff/pinsig.toml int1_linearity --corner tt`, and for the tightened runs the same decks from build/signoff with the options line and tstep edited, run by hand with one ngspice thread.

## Device bypass in the whole-modulator decks

The modulator and agreement decks also set `bypass=1`, which lets ngspice skip the evaluation of a device whose terminal voltages have not moved since the last iteration. Most of the control logic is idle in any one time step, so the CPU time per run fell by about a third. Both decks read held states to about 1 mV, and the moves are a small fraction of their rows.

We ran the modulator deck of the clean-clone run on commit c7fb4de again at typical with only the options line changed, one ngspice thread each:

| x | dc_error without / with (FS) | int2_step_error without / with (FS) | power_mw without / with | CPU time with bypass |
|---|---|---|---|---|
| 0 | 0.0161 / 0.0156 | 0.0030 / 0.0038 | 1.742 / 1.740 | 174 s |
| 0.8 | 0.0241 / 0.0235 | 0.0034 / 0.0033 | 1.766 / 1.763 | 170 s |

For the 200-cycle agreement deck at x = 0.4 (typical, extracted integrator1 from the same netlists), the transistor estimate read 0.3798 without and 0.3808 with bypass, a move of 0.001 FS against the 0.02 FS agreement row, and the CPU time fell from 523 s to 390 s. The first-integrator benches (int1_step, int1_linearity, wakeup) keep their settings, because their figures sit close to their limits.

A larger time step was tried on the agreement deck too: with `tran 0.5n` and bypass at the same input, the run took 300 s instead of 390 s, but the reader found only 39 of the 200 transfers, because the switch openings that mark each held reading fell between time points. The deck keeps the 0.1 ns step.
