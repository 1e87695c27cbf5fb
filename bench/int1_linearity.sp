int1_linearity: first-integrator steps at 21 inputs and both DAC levels, held u1 read once S1 has opened

.options klu reltol=1e-4
.include sources.inc
.include int1_linearity.stim
.include int1_core.inc

* CALIBRATION KICK
* ccal is altered from 1e-21 F to 20 fF only for the short calibration run after the main one, so the
* measured run sees no extra load on u1. vkick then steps u1 twice in the p1 phase after the first
* transfer, while Vx1 floats, and the post fits Vx1's charge line to the settled levels.
ccal u1 kick 1e-21
vkick kick 0 pwl(0 0 181.8n 0 182.1n 0.2 185.4n 0.2 185.7n -0.15 189n -0.15 189.3n 0)

.csparam cycles={stim_cycles}

.control
set filetype=binary
save v(p1) v(p2) v(vin) v(d) v(irst) v(u1) v(sp1) v(sz1) v(xint1.vx) v(vcmx) v(kick)
let tstop = cycles*20e-9
tran 0.1n $&tstop
write int1_linearity.raw
alter ccal 20f
tran 0.1n 192n
write int1_calibration.raw
.endc
.end
