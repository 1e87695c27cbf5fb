model_steps: first- and second-integrator steps of a loop run from reset, then transfers that leave the output range

.options klu
.include sources.inc
.include model_steps.stim
.include int1_core.inc

.csparam cycles={stim_cycles}

.control
set filetype=binary
save v(p1) v(p2) v(vcmx) v(vin) v(d) v(irst)
save v(u1) v(xint1.vx) v(sp1) v(sz1)
save v(u2) v(xint2.vx) v(xint2.sp) v(xint2.sz) v(xint2.xsampler.bs)
let tstop = cycles*20e-9
tran 0.1n $&tstop
write model_steps.raw
.endc
.end
