# Loop model

The real-number model (model/pinsig_model.sv) advances the loop by one modulator cycle on each rising clock edge. Every level is in units of the 0.4 V reference about vmid, and each noise source n is a fresh unit Gaussian draw from the model's own seed.

    d   = +1 if u2 + LATCH_OFFSET >= 0, else -1
    t1  = u1 + A1 (x + SAMPLE1_C2 x^2 + SAMPLE1_C3 x^3 + NOISE_KTC1 n + NOISE_DETECTOR1 n - d)
    u1' = clip(t1 + OFF1 + CROSS1_C1 t1 + CROSS1_C2 t1^2 + CROSS1_C3 t1^3, U1_LOW, U1_HIGH)
    t2  = u2 + A2 (u1' + NOISE_KTC2 n + NOISE_DETECTOR2 n) - B2 d
    u2' = clip(t2 + OFF2 + CROSS2_C1 t2 + CROSS2_C2 t2^2 + CROSS2_C3 t2^3, U2_LOW, U2_HIGH)

The crossing error is a polynomial in the ideal new state t, kept apart from the input-sampling error, which is a polynomial in x. Both noise terms of each integrator are referred to its input times one, because Cs leaves Vx at the crossing. A clip in two cycles in a row holds both integrators at zero for the next cycle, as the two-flag overload reset does on transistors.

## Characterisation

The parameters of one corner come from two block decks that meas/fit.py composes with the corner's models and netlists (meas/deck.py) and runs in the run folder. `make model CORNER=tt` runs it through the `model` command bench of signoff/pinsig.toml and copies the result to build/model/tt/params.svh. The sndr and agreement command benches are to call the same `characterise()` and `write_params()` in their own runs, and print `report()`.

- bench/model_steps.sp is the first-integrator bench core (extracted integrator1, ctrl, bias, and integrator2 as its load) with a 65-cycle stimulus from meas/stimulus.py. Four 12-cycle loop runs from reset take u1 and u2 across the range that the loop visits (two runs took u1 from -1.24 to +1.12 and u2 from -1.0 to +0.5 at typical). Their inputs and bits come from a seeded search that keeps the ideal states in range and maximises the spread of the fit's terms. Two more groups from reset then drive four transfers up (x = 1, d = -1) and four down (x = -1, d = +1), which push both outputs out of range. `python3 meas/stimulus.py --model-runs N` writes a record with N loop runs instead, and the fit takes the count from the stimulus's stim_runs parameter. The record had two runs at first. With two runs the polynomial terms scattered by several dB of SNDR at slow and fast, and four runs settle them to within one standard error of six (note model-sndr-corners), so the committed record has four. The tables below were made with the two-run record, and the datasheet holds the figures of the last run.
- Held states are read exactly as the agreement bench reads its transistor runs (meas/modulator.py), on a fixed charge line with Cp/Cf = 0.09. The agreement bench compares against those readings.
- INT1 steps are fitted by least squares to the first two lines of the model. t1 depends on the fit, so the linear problem is solved again six times with t1 from the last solution. INT2 steps are fitted to the last two lines, each with the u1 that INT1 held before it and the bit present during its own transfer.
- The clip levels are the output nodes themselves, 1.5 ns after the end of each transfer phase in the overload groups, or at the next reset if that comes first. A transfer that leaves the range never brings Vx back to vcmx, so the charge line does not apply there.
- bench/zcd_noise.sp holds both detectors with the switches, charge source and control that they drive in a transfer. A coarse and a fine DC sweep place each at its trip point. The output noise from .noise, integrated from 1 kHz to 100 GHz, divided by the gain at 1 kHz, gives the input-referred noise over the detector's own bandwidth. ngspice has no periodic noise analysis, so this is an estimate.
- NOISE_KTC1 = sqrt(2kT/Cs1)/0.4 V with Cs1 = 250 fF, and NOISE_KTC2 = sqrt(2kT/Cs2)/0.4 V with Cs2 = 125 fF, at the corner temperature and with nominal capacitors.

The fit prints every parameter as fit_NAME and the int1_linearity figures of the fitted INT1 (fit_inl_pct, fit_offset_mv, fit_gain_error_pct), computed by that bench's own straight-line fit on its own input groups. fit_residual1 and fit_residual2 are the rms step residuals in units. fit_se_NAME is the standard error of each fitted gain, offset and polynomial term, fit_runs and fit_steps1 the numbers of loop runs and INT1 steps, and fit_steps_cpu_s the part of fit_cpu_s spent on the steps deck.

## Fitted values

From `make model CORNER=tt`, `CORNER=slow` and `CORNER=fast` on commit a14680f (extracted integrator1, schematic integrator2, ctrl and bias, default reltol). The typical run repeated on commit d57fe28 gave the same values to the last printed digit.

| Parameter | Ideal | tt | slow | fast |
|---|---|---|---|---|
| A1 | 0.5 | 0.50289 | 0.50101 | 0.50418 |
| OFF1 | 0 | -0.00490 | -0.00941 | 0.00081 |
| CROSS1_C1 | 0 | -0.00400 | -0.00049 | -0.00764 |
| CROSS1_C2 | 0 | -0.00219 | -0.00113 | -0.00511 |
| CROSS1_C3 | 0 | 0.00073 | -0.00175 | 0.00590 |
| SAMPLE1_C2 | 0 | 0.00001 | -0.00516 | 0.00666 |
| SAMPLE1_C3 | 0 | -0.00752 | -0.00809 | -0.00742 |
| U1_LOW | -1.875 | -1.900 | -1.876 | -1.941 |
| U1_HIGH | 1.25 | 2.254 | 2.259 | 2.904 |
| A2 | 0.25 | 0.24762 | 0.23499 | 0.25956 |
| B2 | 0.125 | 0.12531 | 0.12292 | 0.12749 |
| OFF2 | 0 | -0.03017 | -0.04674 | -0.02608 |
| CROSS2_C1 | 0 | 0.00192 | -0.00301 | -0.00420 |
| CROSS2_C2 | 0 | -0.00419 | -0.03798 | 0.00527 |
| CROSS2_C3 | 0 | -0.00675 | -0.03078 | 0.01034 |
| U2_LOW | -1.875 | -1.674 | -1.377 | -1.792 |
| U2_HIGH | 1.25 | 1.691 | 1.520 | 1.752 |
| LATCH_OFFSET | 0 | 0 (not simulated) | 0 (not simulated) | 0 (not simulated) |
| NOISE_KTC1 | 0 | 0.000455 | 0.000401 | 0.000497 |
| NOISE_DETECTOR1 | 0 | 0.000660 | 0.000420 | 0.001046 |
| NOISE_KTC2 | 0 | 0.000644 | 0.000567 | 0.000703 |
| NOISE_DETECTOR2 | 0 | 0.000653 | 0.000418 | 0.001030 |

| Figure | tt | slow | fast |
|---|---|---|---|
| fit_residual1 (units rms) | 0.00158 | 0.00234 | 0.00137 |
| fit_residual2 (units rms) | 0.00184 | 0.00561 | 0.00401 |
| detector 1 input noise (uV rms, .noise estimate) | 264 | 168 | 419 |
| detector trip point against vcmx (mV) | -37.7 | -22.3 | -40.4 |
| fit_inl_pct (%FS) | 0.70 | 0.57 | 1.03 |
| fit_offset_mv | -4.68 | -8.71 | -0.11 |
| fit_gain_error_pct | -0.42 | -0.58 | -0.15 |
| CPU time of the characterisation (s) | 113 to 118 | 117 to 135 | 104 to 122 |

The CPU time is that of ngspice with one thread, from two runs of each corner on a shared machine. About 16 s of each deck goes to reading the kit's models and the netlists.

U1_LOW is where the preset leaves u1, near ground. U1_HIGH is the highest output that the four up transfers reach (1.65 V at typical, the supply at fast), well above the 1.25 of the budget. u2 gets only three transfers in each group and is still moving after the last one, so U2_LOW and U2_HIGH are lower bounds on where u2 clips.

The sndr bench prints the fitted A1, A2 and B2, and three own rows (loop_a1, loop_a2 and loop_b2) hold them within 10% of the capacitor ratios 1/2, 1/4 and 1/8. A whole unit more or less in any of the capacitors moves its coefficient by more than that. Cd2 drawn as half a unit takes B2 to 0.0638 at typical (`signoff sim signoff/pinsig.toml sndr --corner tt` on a patched copy of commit 1669c81 with the loop rows added), and the loop_b2 row is the one that catches that slip while the sndr row is open.

## Accuracy

`signoff sim signoff/pinsig.toml int1_linearity` on commit 6951d5d (the same circuit) and the fitted INT1 on the same input groups compare as follows:

| Figure | tt, bench | tt, fit | slow, bench | slow, fit |
|---|---|---|---|---|
| offset_mv | -5.90 | -4.68 | -10.66 | -8.71 |
| gain_error_pct | -0.59 | -0.42 | -0.62 | -0.58 |
| inl_pct (%FS) | 0.61 | 0.70 | 1.04 | 0.57 |
| calibrated Cp/Cf1 | 0.140 | 0.09 (fixed) | 0.126 | 0.09 (fixed) |

The offsets differ by 1.2 mV at typical and 2.0 mV at slow, which is 0.003 FS and 0.005 FS referred to the input, against the 0.02 FS of the agreement row. The charge line explains 0.4 mV and 0.3 mV of it: read with the calibrated ratio instead of 0.09, the same steps records give -5.05 mV and -9.04 mV. The rest is of the order of the scatter of OFF1 and the polynomial terms (below), which the straight-line fit over the bench's wider groups of steps weighs differently.

Fitted to the 93 steps of the typical int1_linearity record (read on the 0.09 line), the INT1 terms come out within two standard errors of the model fit (A1 0.50378, OFF1 -0.00458, CROSS1 -0.00666, -0.00180, 0.00222, SAMPLE1 0.00084, -0.00567). With those INT1 terms and the rest of the typical set, the model gives 62.1 dB for the sine below instead of 61.3 dB, and DC estimates within 0.002 FS of those in the table.

We ran the steps deck of the same commit once more at typical and at slow with reltol=1e-4 (209 s and 192 s of CPU, not the CI setting), with the corner's header and netlist from the make model run:

| Parameter | tt, default | tt, 1e-4 | Move | slow, default | slow, 1e-4 | Move |
|---|---|---|---|---|---|---|
| A1 | 0.50289 | 0.50296 | 0.00007 | 0.50101 | 0.50135 | 0.00034 |
| OFF1 | -0.00490 | -0.00416 | 0.00075 | -0.00941 | -0.00990 | 0.00049 |
| fit_offset_mv | -4.68 | -4.32 | 0.36 | -8.71 | -8.52 | 0.19 |
| fit_residual1 | 0.00158 | 0.00114 | | 0.00234 | 0.00227 | |

The largest OFF1 move is 0.0015 FS referred to the input, under a tenth of the agreement row, and the largest A1 move changes an estimate at 0.8 FS by 0.0005 FS. SAMPLE1_C2 moved by 0.0027 at slow, within its standard error.

The polynomial terms are less certain than the gains. On the typical record their standard errors are 0.0010 to 0.0017 units for the CROSS1 terms and 0.0012 to 0.0014 for A1 times each SAMPLE1 term, of the order of the terms themselves. The residual is not simulator noise, since it stays at 0.0011 units with reltol=1e-4. We take it to be the part of the stop error that follows the length of the transfer (note int1-linearity-open), which neither polynomial describes. More loop cycles would narrow the terms, at 2.5 s of CPU each.

## Model runs

model/tb_model.sv with these parameters, 200 cycles from reset at DC and 2^16 cycles of a -6 dBFS sine at bin 131, SNDR over 500 kHz with a Hann window:

| Input | tt | slow | fast | ideal |
|---|---|---|---|---|
| x = -0.8, estimate error | -0.0046 | -0.0178 | 0.0109 | 0 |
| x = 0, estimate error | -0.0112 | -0.0196 | -0.0008 | 0 |
| x = +0.8, estimate error | -0.0190 | -0.0295 | -0.0058 | 0 |
| -6 dBFS sine, SNDR (dB) | 61.3 | 54.9 | 55.6 | 64.5 |
| -6 dBFS sine, largest abs(u1) | 1.20 | 1.30 | 1.19 | 1.11 |

No run overloads. The slow and fast sets miss the 60 dB of the SNDR row, mostly through the SAMPLE1 terms (note model-sndr-corners).

## Against the whole modulator

The agreement row compares the input estimate mean(d) + (u1[N] - u1[0])/(a1 N), N = 200, of the model and of the whole modulator on transistors. Its bench is not in the configuration yet, so we ran its transistor deck (bench/agreement.sp) by hand through meas/deck.py, on commit 4688868, with each corner's header and netlist from the make model runs above plus the latch schematic, and read both sides with meas/agreement.py. The model side is model/tb_model.sv through meas/model_run.py with that corner's params.svh and seed 1.

| Corner | x | Transistors | Model | Error (FS) |
|---|---|---|---|---|
| tt | -0.8 | -0.80914 | -0.80461 | 0.0045 |
| tt | -0.4 | -0.41265 | -0.40923 | 0.0034 |
| tt | 0 | -0.01516 | -0.01120 | 0.0040 |
| tt | +0.4 | 0.38053 | 0.38645 | 0.0059 |
| tt | +0.8 | 0.77706 | 0.78101 | 0.0040 |
| slow | -0.8 | -0.81618 | -0.81779 | 0.0016 |
| slow | 0 | -0.01988 | -0.01963 | 0.0003 |
| slow | +0.8 | 0.77659 | 0.77053 | 0.0061 |
| fast | 0 | -0.00809 | -0.00083 | 0.0073 |

Every error is below 0.0075 FS, under two fifths of the 0.02 FS of the row. The transistor runs took 426 to 498 s of CPU each.

## Not simulated

- The latch is not in the steps deck, so LATCH_OFFSET stays at zero.
- The detector noise is a .noise estimate about a DC operating point. The noise of the switches other than kT/C, of the charge source and of the references is not in the model.
- Mismatch is not sampled. Every parameter is from one nominal run of each corner.
- The bench drives d 1 ns after p1 rises, while the latch sets it when p1 falls. A late decision is covered by the late-decision bench on transistors.
- The clip levels are where the outputs stop. On transistors the excess charge of a clipped transfer stays on Vx until the overload reset, and the model drops it at once.
- Only integrator1 is extracted. integrator2 and the detector noise deck's loads are schematic, and the loads of the first detector use the sampler1 schematic.
