int1_step: charge margin of the first integrator for a full-scale step to the top of the u1 range, and the slope at the crossing of the longest and shortest transfers

.include sources.inc
.include int1_step.stim
.include int1_load.inc
.options klu reltol=1e-4

.csparam vdd_half={vdd/2}
.csparam first_group={stim_start*20n}

.control
save v(p2) v(xint1.e) v(u1) v(xint1.vx) v(vcmx)
* The record ends with the shortest transfer's reading, before the closing reset.
let tstop = first_group + 80e-9
tran 0.1n $&tstop

* LONGEST TRANSFER
* the second transfer of the first group, in the p2 phase of its second cycle, ends at the top of the u1 range
let long_phase = first_group + 30e-9
let long_preset = first_group + 31e-9
let long_end = first_group + 39e-9
meas tran charge_end when v(xint1.e)=vdd_half fall=1 td=$&long_phase
meas tran phase_end when v(p2)=vdd_half fall=1 td=$&long_phase
meas tran u1_top find v(u1) at=$&long_end
meas tran cross_long when v(xint1.vx)=v(vcmx) rise=1 td=$&long_preset
let charge_margin_ns = (phase_end - charge_end)*1e9

* SHORTEST TRANSFER
* the second transfer of the second group, two cycles later, ends at the bottom of the range
let short_preset = first_group + 71e-9
let short_end = first_group + 79e-9
meas tran cross_short when v(xint1.vx)=v(vcmx) rise=1 td=$&short_preset
meas tran u1_bottom find v(u1) at=$&short_end

* SLOPE AT THE CROSSING
* u1 over 100 ps centred where Vx first rises through vcmx after the preset
let t_long_a = cross_long - 50e-12
let t_long_b = cross_long + 50e-12
let t_short_a = cross_short - 50e-12
let t_short_b = cross_short + 50e-12
meas tran u_long_a find v(u1) at=$&t_long_a
meas tran u_long_b find v(u1) at=$&t_long_b
meas tran u_short_a find v(u1) at=$&t_short_a
meas tran u_short_b find v(u1) at=$&t_short_b
let slope_long_mv_ns = (u_long_b - u_long_a)*1e3/0.1
let slope_short_mv_ns = (u_short_b - u_short_a)*1e3/0.1
let slope_ratio = slope_short_mv_ns/slope_long_mv_ns

echo "charge_margin_ns = $&charge_margin_ns"
echo "u1_top_v = $&u1_top"
echo "u1_bottom_v = $&u1_bottom"
echo "slope_long_mv_ns = $&slope_long_mv_ns"
echo "slope_short_mv_ns = $&slope_short_mv_ns"
echo "slope_ratio = $&slope_ratio"
.endc
.end
