int1_step: charge margin of the first integrator for a full-scale step to the top of the u1 range

.include sources.inc
.include int1_step.stim
.include int1_core.inc
.options klu reltol=1e-4

.csparam vdd_half={vdd/2}
.csparam cycles={stim_cycles}

.control
save v(p2) v(xint1.e) v(u1) v(sz1)
let tstop = cycles*20e-9
tran 0.1n $&tstop
* the measured step is the second transfer of the group, in the p2 phase of cycle 9
meas tran charge_end when v(xint1.e)=vdd_half fall=1 td=190n
meas tran phase_end when v(p2)=vdd_half fall=1 td=190n
meas tran u1_top find v(u1) at=199n
let charge_margin_ns = (phase_end - charge_end)*1e9
echo "charge_margin_ns = $&charge_margin_ns"
echo "u1_top_v = $&u1_top"
.endc
.end
