# Crossings

The sign-off configuration holds the typical, slow (ss, 1.71 V, -40 C, passives high) and fast (ff, 1.89 V, 85 C, passives low) corners. The specification's ranges also allow the crossings below, which are run once outside CI by `make crossings`:

| Name | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow | ss | 1.71 V | -40 C | high |
| ss_cold_low_rc | ss | 1.71 V | -40 C | low |
| ff_hot_low_supply | ff | 1.71 V | 85 C | low |
| ff_hot_low_supply_high_rc | ff | 1.71 V | 85 C | high |

signoff sim only takes corners from the configuration, so bench/run_corner.py builds each deck itself. It includes the same model files of the kit's combined library that signoff includes for a corner (the fet parameters of the process, the resistor and capacitor parameters and rescap files of the chosen extreme, and the process's corner files), the hd cell library and the schematic netlists of build/xschem, then the bench deck with its includes made absolute. It runs ngspice with one thread and, for the modulator, meas/modulator.py on the record.

Each block's shortest bench:
- int1_step covers sampler1, zcd, isrc, int_ctrl, bias and the clock and reset drivers of ctrl, with the second integrator (sampler2, its zcd, isrc and int_ctrl) as the load. Its row is charge_margin (at least 1.5 ns).
- sleep covers the power-down state of every block. Its row is sleep_current (at most 2 uA).
- modulator at an input of 0 covers the latch, the synchroniser, wake-up and overload flip-flops of ctrl, and the loop. Its rows are function (dc_error at most 0.05) and int2_memory (at most 0.05).

## Results

Run by the loop of `make crossings` on commit 94d1051 (the circuit of b6b0f19, with the wider sampler1 DAC switches, the NMOS mirror at L = 0.3 and 375 fF on u2), on the schematic with junction areas and estimated wire loads. The modulator runs its 80 cycles from reset at an input of 0.

| Crossing | int1_step charge_margin_ns | slope of u1 at the crossing, longest / shortest (mV/ns) | sleep idd_ua | modulator dc_error (FS) | modulator int2_step_error (FS) |
|---|---|---|---|---|---|
| slow | 3.34 | 70 / 149 | 0.0093 | 0.027 | 0.0031 |
| ss_cold_low_rc | 4.05 | 98 / 211 | 0.0093 | 0.010 | 0.0043 |
| ff_hot_low_supply | 5.48 | 180 / 199 | 0.64 | 0.022 | 0.0029 |
| ff_hot_low_supply_high_rc | 4.91 | 126 / 145 | 0.64 | 0.046 | 0.0025 |

Every block meets its rows at these crossings: charge_margin (at least 1.5 ns), sleep_current (at most 2 uA), function (at most 0.05) and int2_memory (at most 0.05). The slow line repeats the configuration's slow corner and agrees with `signoff run` there (3.34 ns, 0.027 FS). The tightest case is the modulator at ff, 1.71 V, 85 C with the passives high, 0.004 FS inside the function row. Its record was not analysed further, so the cause of the larger error there is not known.

These figures are from the schematic. The crossings were not rerun on the extracted integrator1.
