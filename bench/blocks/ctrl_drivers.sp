ctrl_drivers: gated clock edges of the first-integrator benches' cut-down ctrl against the whole ctrl

vdut vddd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 0

* CLOCKS
* each copy has its own sources through 50 ohm, as in bench/sources.inc
vp1a p1as 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 9.4n 20n)
rp1a p1as p1a 50
vp2a p2as 0 pulse(0 {vdd} 10.2n 0.1n 0.1n 9.4n 20n)
rp2a p2as p2a 50
vp1b p1bs 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 9.4n 20n)
rp1b p1bs p1b 50
vp2b p2bs 0 pulse(0 {vdd} 10.2n 0.1n 0.1n 9.4n 20n)
rp2b p2bs p2b 50

* BOTH COPIES
* the same 100 fF on each gated clock
xwhole p1a p2a en rst 0 0 p1ga p2ga sleepa irsta vddd 0 ctrl
xcut p1b p2b en rst p1gb p2gb sleepb irstb vddd 0 ctrl_drivers
.include ../ctrl_drivers.inc
c1a p1ga 0 100f
c2a p2ga 0 100f
c1b p1gb 0 100f
c2b p2gb 0 100f

.options klu reltol=1e-4
.csparam half={vdd/2}

.control
tran 0.01n 200n
* eighth edges, after the wake-up count of the whole ctrl
meas tran p1_rise_a when v(p1ga)=half rise=8
meas tran p1_rise_b when v(p1gb)=half rise=8
meas tran p1_fall_a when v(p1ga)=half fall=8
meas tran p1_fall_b when v(p1gb)=half fall=8
meas tran p2_rise_a when v(p2ga)=half rise=8
meas tran p2_rise_b when v(p2gb)=half rise=8
meas tran p2_fall_a when v(p2ga)=half fall=8
meas tran p2_fall_b when v(p2gb)=half fall=8
let p1g_rise_ps = (p1_rise_b - p1_rise_a)*1e12
let p1g_fall_ps = (p1_fall_b - p1_fall_a)*1e12
let p2g_rise_ps = (p2_rise_b - p2_rise_a)*1e12
let p2g_fall_ps = (p2_fall_b - p2_fall_a)*1e12
echo "p1g_rise_ps = $&p1g_rise_ps"
echo "p1g_fall_ps = $&p1g_fall_ps"
echo "p2g_rise_ps = $&p2g_rise_ps"
echo "p2g_fall_ps = $&p2g_fall_ps"
* the cut-down ctrl stands in for the whole one in the first-integrator benches only while every gated
* edge is within 10 ps of the whole ctrl's; a few ps is what the 11 fF on p1e leaves
let failures = 0
if abs(p1g_rise_ps) > 10
  let failures = failures + 1
end
if abs(p1g_fall_ps) > 10
  let failures = failures + 1
end
if abs(p2g_rise_ps) > 10
  let failures = failures + 1
end
if abs(p2g_fall_ps) > 10
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
