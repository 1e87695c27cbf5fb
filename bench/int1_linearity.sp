int1_linearity: first-integrator steps at 21 inputs and both DAC levels, held u1 read once S1 has opened

.options klu reltol=1e-4
.include sources.inc
.include int1_linearity.stim
.include int1_load.inc

* CALIBRATION KICK
* ccal is altered from 1e-21 F to 20 fF only for the short calibration run after the main one, so the
* measured run sees no extra load on u1. vkick then steps u1 twice in the p1 phase after the first
* transfer, while Vx1 floats, and the post fits Vx1's charge line to the settled levels.
.param kick_at={stim_start*20n+21.8n}
ccal u1 kick 1e-21
vkick kick 0 pwl(0 0 {kick_at} 0 {kick_at+0.3n} 0.2 {kick_at+3.6n} 0.2 {kick_at+3.9n} -0.15 {kick_at+7.2n} -0.15 {kick_at+7.5n} 0)

.csparam cycles={stim_cycles}
.csparam first_group={stim_start*20n}

.control
set filetype=binary
save v(p1) v(p2) v(vin) v(d) v(irst) v(u1) v(sp1) v(sz1) v(xint1.vx) v(vcmx) v(kick)
let tstop = cycles*20e-9
tran 0.1n $&tstop
write int1_linearity.raw
alter ccal 20f
let calibration_stop = first_group + 32e-9
tran 0.1n $&calibration_stop
write int1_calibration.raw
.endc
.end
