# model: SNDR below 60 dB at slow with the fitted parameters

With the parameters of `make model CORNER=slow` on commit a14680f, model/tb_model.sv gave 54.9 dB of SNDR for a -6 dBFS sine over 2^16 cycles (bin 131, Hann window, 500 kHz band), against 64.5 dB with the ideal parameters. The typical parameters of the same commit gave 61.3 dB.

Each group of parameters was set back to its ideal value in turn, on the slow set:

| Set to ideal | SNDR (dB) |
|---|---|
| none | 54.9 |
| SAMPLE1_C2, SAMPLE1_C3 | 62.4 |
| CROSS1 terms | 56.4 |
| OFF1, OFF2 | 55.7 |
| CROSS2 terms | 55.2 |
| noise terms | 55.1 |
| A1, A2, B2 | 54.9 |

The cause is the even and odd input-sampling terms (SAMPLE1_C2 = -0.0052, SAMPLE1_C3 = -0.0081), which put distortion of the input straight into the band. They are in line with the open linearity row (1.04 %FS at slow in the last CI run, 0.57 %FS for the fitted INT1 on the same groups). Note that SAMPLE1_C2 is only about 1.2 standard errors from zero on this record, because 24 loop steps separate seven INT1 terms, so part of the loss may be fit scatter.

There is no fix yet. The sndr row will show it once its bench runs, and the linearity work (note int1-linearity-open) is where it has to be mended. A longer steps run would narrow the terms, at about 2.5 s of CPU a cycle.
