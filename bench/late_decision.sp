late_decision: first-integrator steps with d settling 0.8 ns after p1 falls, at the 0.4 ns clock gap

.options klu reltol=1e-4
.include sources.inc
.param clock_gap=0.4n
.include late_decision.stim
.include int1_load.inc

.csparam cycles={stim_cycles}

.control
set filetype=binary
save v(p1) v(p2) v(vin) v(d) v(irst) v(u1) v(sp1) v(sz1) v(xint1.vx) v(vcmx) v(xint1.e)
let tstop = cycles*20e-9
tran 0.1n $&tstop
write late_decision.raw
.endc
.end
