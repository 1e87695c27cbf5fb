# model: SNDR below 60 dB at slow and fast with the fitted parameters

With the parameters of `make model` on commit a14680f, model/tb_model.sv gave 54.9 dB at slow and 55.6 dB at fast for a -6 dBFS sine over 2^16 cycles (bin 131, Hann window, 500 kHz band), against 61.3 dB at typical and 64.5 dB with the ideal parameters.

Each group of parameters was set back to its ideal value in turn, the rest kept at the corner's fitted values:

| Set to ideal | slow (dB) | fast (dB) |
|---|---|---|
| none | 54.9 | 55.6 |
| SAMPLE1_C2, SAMPLE1_C3 | 62.4 | 59.4 |
| CROSS1 terms | 56.4 | 54.5 |
| OFF1, OFF2 | 55.7 | 56.1 |
| CROSS2 terms | 55.2 | 55.4 |
| noise terms | 55.1 | 55.9 |
| A1, A2, B2 | 54.9 | 55.6 |

The main cause is the input-sampling terms (SAMPLE1_C2 = -0.0052 and 0.0067, SAMPLE1_C3 = -0.0081 and -0.0074 at slow and fast), which put distortion of the input straight into the band. The first integrator's step error is in line with the open linearity row (1.04 %FS at slow in the last CI run, 0.57 %FS for the fitted INT1 on the same groups at slow and 1.03 %FS at fast). Note that SAMPLE1_C2 is only about 1.2 standard errors from zero on the slow record, because 24 loop steps separate seven INT1 terms, so part of the loss may be fit scatter. At typical, the same terms fitted to the 93 steps of int1_linearity moved the SNDR by 0.8 dB (the loop model document, Accuracy).

There is no fix yet. The sndr row will show the loss once its bench runs, and the linearity work (note int1-linearity-open) is where it has to be mended. A longer steps run would narrow the terms, at about 2.5 s of CPU a cycle.

## Longer characterisation record

To tell fit scatter from a real error, we fitted each corner on steps records with two, four and six 12-cycle loop runs. The four- and six-run stimuli were made with `python3 meas/stimulus.py --model-runs 4` (and 6). Runs are searched in pairs with seeds 5, 6 and 7, so the longer records start with the two runs of the committed one. The first two tables come from `signoff sim signoff/pinsig.toml sndr --corner C --out DIR -j 1` on commit aaf5b1c with that stimulus in place (extracted integrator1, schematic integrator2, ctrl and bias). Standard errors are those of the final linear problem, with SAMPLE1 divided by A1 (so twice the figures quoted for A1 times each term in the loop model document).

| Runs (INT1 steps) | Corner | SAMPLE1_C2 | SAMPLE1_C3 | CROSS1_C1 | CROSS1_C2 | CROSS1_C3 | fit_residual1 | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|
| 2 (24) | slow | -0.0052 (0.0042) | -0.0081 (0.0036) | -0.0005 (0.0024) | -0.0011 (0.0015) | -0.0017 (0.0024) | 0.00234 | 55.05 |
| 4 (48) | slow | -0.0035 (0.0027) | -0.0092 (0.0023) | -0.0033 (0.0016) | 0.0000 (0.0011) | 0.0000 (0.0016) | 0.00270 | 58.32 |
| 6 (72) | slow | -0.0039 (0.0025) | -0.0090 (0.0022) | -0.0021 (0.0013) | -0.0001 (0.0010) | -0.0010 (0.0014) | 0.00294 | 57.52 |
| 2 (24) | fast | 0.0067 (0.0024) | -0.0074 (0.0021) | -0.0076 (0.0014) | -0.0051 (0.0008) | 0.0059 (0.0014) | 0.00137 | 55.28 |
| 4 (48) | fast | 0.0028 (0.0018) | -0.0069 (0.0015) | -0.0070 (0.0011) | -0.0058 (0.0007) | 0.0055 (0.0011) | 0.00180 | 59.32 |
| 6 (72) | fast | 0.0024 (0.0015) | -0.0082 (0.0014) | -0.0063 (0.0009) | -0.0054 (0.0006) | 0.0048 (0.0009) | 0.00186 | 59.23 |
| 2 (24) | tt | 0.0000 (0.0028) | -0.0075 (0.0024) | -0.0040 (0.0016) | -0.0022 (0.0009) | 0.0007 (0.0016) | 0.00158 | 61.70 |
| 4 (48) | tt | 0.0009 (0.0016) | -0.0086 (0.0013) | -0.0050 (0.0010) | -0.0020 (0.0006) | 0.0017 (0.0009) | 0.00155 | 61.64 |
| 6 (72) | tt | 0.0004 (0.0013) | -0.0089 (0.0012) | -0.0041 (0.0007) | -0.0018 (0.0005) | 0.0010 (0.0007) | 0.00159 | 61.47 |

Standard errors are in parentheses. No run overloads.

CPU time of the characterisation (fit_cpu_s, both decks, one ngspice thread, mostly two runs at once on a machine with a load of about 8):

| Runs | Cycles | slow (s) | fast (s) | tt (s) |
|---|---|---|---|---|
| 2 | 41 | 165.5, 150.9 | 153.7 | 131.1 |
| 4 | 65 | 199.2, 229.5 | 203.2 | 235.7 |
| 6 | 89 | 271.7 | 295.7 | 306.6 |

The second slow figure of each of the two- and four-run records comes from a repeat in which both ran side by side. The four-run record costs 1.2 to 1.5 times the two-run one.

We refitted INT1 of the six-run records on each pair of runs alone with `python3 meas/refit.py RUN --vdd V --runs 6 --second-all --out DIR 0,1 2,3 4,5`, INT2 staying on all six runs. The three disjoint two-run fits give the following:

| Runs | slow SNDR (dB) | fast SNDR (dB) | slow SAMPLE1_C2, C3 | fast SAMPLE1_C2, C3 |
|---|---|---|---|---|
| 1 and 2 (committed) | 55.0 | 55.6 | -0.0052, -0.0081 | 0.0067, -0.0074 |
| 3 and 4 | 59.9 | 56.6 | -0.0026, -0.0110 | -0.0018, -0.0090 |
| 5 and 6 | 63.4 | 58.3 | 0.0003, -0.0047 | 0.0018, -0.0127 |

With INT2 also fitted on runs 5 and 6 alone, the slow set gave 34.2 dB (CROSS2_C1 = 0.125, 47 overload flags), so a two-run INT2 fit can be far off as well.

Setting terms of the six-run sets back to zero (the run's params.svh through meas/model_run.py with the sine of bench/sndr.py) gives:

| Set to zero | slow (dB) | fast (dB) |
|---|---|---|
| none | 57.5 | 59.2 |
| SAMPLE1_C2 | 61.9 | 58.9 |
| SAMPLE1_C3 | 58.2 | 59.6 |
| SAMPLE1_C2, SAMPLE1_C3 | 63.7 | 59.4 |

### Conclusion

Part of the loss was fit scatter. The two-run record gives an SNDR anywhere from 55 to 63 dB at slow depending on which runs are used, and the committed pair happens to be the worst of three. From two to four runs the SNDR rose by 3.3 dB at slow and 4.0 dB at fast, and from four to six runs it stayed within 0.8 dB. Between four and six runs every SAMPLE1 and CROSS1 term at slow and fast moved by less than one standard error.

The rest is a real error of the first integrator, and neither corner reaches 60 dB on the longer records:

- At fast, 59.2 dB with six runs. The CROSS1 terms sit five to nine standard errors from zero and stay put over all three records, and with both SAMPLE1 terms at zero the set still gives only 59.4 dB. The crossing error of INT1 at fast is the limit.
- At slow, 57.5 dB with six runs. SAMPLE1_C3 stays at -0.007 to -0.009 at every corner and record, four to seven standard errors from zero with six runs, but costs under 1 dB. The loss follows SAMPLE1_C2 (61.9 dB without it), which is still only 1.6 standard errors from zero with 72 steps, so the slow figure is not settled to better than a few dB.
- fit_residual1 does not fall as the record grows. The model's polynomials leave part of the stop error unexplained (the loop model document, Accuracy), and that part sets the scatter of the terms.

Typical is unaffected (61.7, 61.6 and 61.5 dB with two, four and six runs).

## Where it stands

The committed steps record now has four runs, because the two-run fit understated the SNDR by up to 4 dB. It costs 1.2 to 1.5 times the CPU of the two-run fit (note ci-time-agreement). In the clean-clone run of .ci/run on commit 32baf2a, the sndr row read 61.64 dB at tt, 58.32 dB at slow and 59.32 dB at fast, so the row stays in signoff/pending with 58.32 dB as its worst figure.

The recorded attempts on this row are the fits on two, four and six runs above, which rule out fit scatter as the cause at fast and leave a few dB of doubt at slow, and the seven design attempts on the first integrator's stop error in note int1-linearity-open, which is the error that the fitted terms describe. The ideal loop gives 64.5 dB, so the row needs the first integrator's distortion below about -62 dBc at -6 dBFS (with noise added, less), while the linearity row's 1 %FS at slow allows far more. The row cannot be met before the linearity row is.
