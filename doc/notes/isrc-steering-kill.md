# isrc: a current-steering stop kicked u1 and the detector fired twice

u1 kept rising for 0.3 to 0.8 ns after the S switches opened, because MPz must lift pg by about 0.8 V before M5 stops. The held value that int1_linearity reads moves by about Cp/(Cf + Cp) of that rise, so a faster stop was tried: an NMOS driven by zb (one gate ahead of z) pulling the node between M5 and M5c to ground.

The stop was fast, but the cascode's channel charge went into u1. In a scratch int1_step run at tt the shortest transfer dropped u1 by 45 mV at the stop, vx fell 11 mV below vcmx, the detector flipped back, and the source ran again until the phase ended. The scratch int1_linearity run at tt gave 25.8 %FS. The NMOS was removed and the stop stays on pg through MPz.
