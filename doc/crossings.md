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
- int1_step covers sampler1, zcd, isrc, int_ctrl, bias and ctrl, with the second integrator (sampler2, its zcd, isrc and int_ctrl) as the load. Its row is charge_margin (at least 1.5 ns).
- sleep covers the power-down state of every block. Its row is sleep_current (at most 2 uA).
- modulator at an input of 0 covers the latch and the loop. Its rows are function (dc_error at most 0.05) and int2_memory (at most 0.05).

## Results

Run by the loop of `make crossings` on commit 97bcd75 (the circuit of ae0cbb2), on the schematic with junction areas and estimated wire loads:

| Crossing | int1_step charge_margin_ns | slope of u1 at the crossing, longest / shortest (mV/ns) | sleep idd_ua |
|---|---|---|---|
| slow | 2.78 | 64 / 86 | 0.0094 |
| ss_cold_low_rc | 3.55 | 87 / 127 | 0.0094 |
| ff_hot_low_supply | 5.04 | 204 / 210 | 0.64 |
| ff_hot_low_supply_high_rc | 4.44 | 178 / 157 | 0.64 |

Every block meets its rows at these crossings in int1_step and sleep. The slow line repeats the configuration's slow corner and agrees with `signoff sim` there.

The modulator at an input of 0 was not run at the crossings in this cut, because a 200-cycle modulator run takes about 20 CPU minutes at these corners. The make target includes it, and its results are to be added here.
