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
