# int1_linearity: u1 read at the S edge carried Vx1's overshoot

The first int1_linearity run on the faster detector gave 13.4 %FS of INL and 73.8 mV of offset, while the drift of alternating-bit pairs showed about 15 mV. Each group's first step starts from the reset level, where Vx1 sits at vcmx, but every later reading of u1 at the instant S1 opens had Vx1 about 40 mV above vcmx. The first step of each group read about 30 mV high and the second 30 mV low.

After S1 opens, Vx1 floats with u1, so the integrator's state is u1 less Vx1's distance from vcmx. The linearity and wakeup measurements now read that held value (transfers.held), and the decks save Vx1 and vcmx for it. With the same design the figures became 0.90 %FS and 18.9 mV, and the wakeup figure fell from 16.2% to 1.96%. Vx1's own parasitic, about a tenth of Cf1 by estimate, is left out of the correction.
