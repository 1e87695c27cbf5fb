# zcd: detector current set the modulator's power

With the first detector's tail at 400 uA, the second's at 160 uA and both on at all times, the whole modulator drew 1.81 to 2.01 mW at typical, over the 2 mW of the active power row at an input of 0.8.

A tail switch (MPs) was added so that each detector runs only in its own transfer phase. For the second integrator this works. For the first it did not: the tail node falls by about 1 V when the switch opens, the pair's gate capacitance carries that step onto Vx1, and the step comes back when the tail turns on again. After a reset the two kicks did not cancel, and the first step of every int1_linearity group read 10 mV low while the second read 10 mV high (linearity 3.3% against 0.86%). The first detector's switch is now held on (port on tied to vdd).

With the first tail always on and 150 fF on u2, the modulator drew 2.33 to 2.70 mW. An operating point of the detector at balance showed 949 uA: 295 uA in the first-stage tail and 294 uA in each side of the diff-to-single stage, whose current is set by the first stage's output level through a 4x mirror ratio and not by a tail. That stage is now 2/0.15 (NMOS) and 4/0.15 (PMOS), and the detector draws 459 uA at balance. In a 40-cycle run at an input of 0 the modulator power fell from 2.56 mW to 1.55 mW, and the int1_linearity offset moved from 12.8 mV to 11.2 mV.
