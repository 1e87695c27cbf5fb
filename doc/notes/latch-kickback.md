# latch: kickback onto u2 held the loop at its start

When p1 falls the StrongARM tail turns on, its input PMOS sources rise by about 1 V, and with the input pair at W = 8 (4 fingers) their gate capacitance kicked u2 up by 0.15 to 0.27 V. vmid is held by its decoupling, so the kick acted as a quantizer offset towards d = +1. Vx2 floats with u2 between transfers, so the second integrator's state did not change, but the decision did.

Together with the overshoot of u2 after the crossing, this held d at +1 for a second cycle after a reset at an input of -0.8. u1 went below ground, u2 ran out of range while the loop recovered, and the overload flags reset both integrators every 200 ns. The input pair is now W = 2 in one finger. In a 0.8 us run from reset at -0.8 the integrators were released once and never reset again.
