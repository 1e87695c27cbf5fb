int1_linearity: first-integrator steps at 21 inputs and both DAC levels, read where S1 opens

.include sources.inc
.include int1_linearity.stim
.include int1_core.inc

.csparam cycles={stim_cycles}

.control
set filetype=binary
save v(p1) v(p2) v(vin) v(d) v(irst) v(u1) v(sp1) v(sz1) v(xint1.vx) v(vcmx)
let tstop = cycles*20e-9
tran 0.1n $&tstop
write int1_linearity.raw
.endc
.end
