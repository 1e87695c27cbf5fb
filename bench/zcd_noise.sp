zcd_noise: input-referred noise of both detectors at their trip points, with the loads they drive in a transfer

* ngspice has no periodic noise analysis, so the detector noise is an estimate from .noise about the
* operating point at the trip, integrated at the output and divided by the low-frequency gain.
* KLU breaks .noise, so this deck keeps the default solver.
.include sources.inc
xbias ibias vss ib_zcd1 ib_zcd2 ib_isrc1 ib_isrc2 vcmx vmid vrefp vrefn vdd vss bias
vu1 u1 0 0.75
vu2 u2 0 0.75

* FIRST DETECTOR
* Loads as in integrator1 during the charge phase of p2: the S switches, the kill switch and the control
vx1 vx1 0 dc 0.85 ac 1
xzcd1 vx1 vcmx vdd vdd ib_zcd1 sz1 szb1 vdd vss zcd
xsampler1 vmid vrefp vrefn vcmx vx1 vdd vss vdd vss vdd sz1 szb1 vdd vss sampler1
xsource1 u1 vx1 vcmx vdd vss sz1 ib_isrc1 vdd vss isrc
xcontrol1 vdd sz1 vss u1 vx1 vcmx vmid ctrl_p1 ctrl_pb1 ctrl_e1 ctrl_zen1 ctrl_ovf1 vdd vss int_ctrl

* SECOND DETECTOR
* Loads as in integrator2 during the charge phase of p1
vx2 vx2 0 dc 0.85 ac 1
xzcd2 vx2 vcmx vdd vdd ib_zcd2 sz2 szb2 vdd vss zcd
xsampler2 u1 vmid vrefp vrefn vcmx vx2 vdd vdd vss vss vdd vss vss vdd sz2 szb2 vdd vss sampler2
xsource2 u2 vx2 vcmx vdd vss sz2 ib_isrc2 vdd vss isrc
xcontrol2 vdd sz2 vss u2 vx2 vcmx vmid ctrl_p2 ctrl_pb2 ctrl_e2 ctrl_zen2 ctrl_ovf2 vdd vss int_ctrl

.csparam vdd_half={vdd/2}

.control
* TRIP POINTS
* The output moves by a volt within 0.2 mV of the input, so a coarse sweep finds the trip and a fine one places it.
dc vx1 0.7 0.95 2m
meas dc coarse1 when v(sz1)=vdd_half cross=1
let low = coarse1 - 3m
let high = coarse1 + 3m
dc vx1 $&low $&high 0.05m
meas dc trip1 when v(sz1)=vdd_half cross=1
set trip1_value = "$&trip1"
dc vx2 0.7 0.95 2m
meas dc coarse2 when v(sz2)=vdd_half cross=1
let low = coarse2 - 3m
let high = coarse2 + 3m
dc vx2 $&low $&high 0.05m
meas dc trip2 when v(sz2)=vdd_half cross=1
set trip2_value = "$&trip2"
alter vx1 dc = $trip1_value
alter vx2 dc = $trip2_value

* GAIN AND NOISE AT THE TRIP
op
print v(sz1) v(sz2)
alter vx2 ac = 0
ac lin 1 1k 1k
let gain = abs(v(sz1))
set gain1_value = "$&gain"
noise v(sz1) vx1 dec 10 1k 100G
print onoise_total
set output1_value = "$&onoise_total"
alter vx1 ac = 0
alter vx2 ac = 1
ac lin 1 1k 1k
let gain = abs(v(sz2))
set gain2_value = "$&gain"
noise v(sz2) vx2 dec 10 1k 100G
print onoise_total
set output2_value = "$&onoise_total"

* FIGURES
let trip1_mv = ($trip1_value - 0.85)*1e3
let trip2_mv = ($trip2_value - 0.85)*1e3
let detector1_uv = $output1_value/$gain1_value*1e6
let detector2_uv = $output2_value/$gain2_value*1e6
echo "trip1_mv = $&trip1_mv"
echo "trip2_mv = $&trip2_mv"
echo "gain1 = $gain1_value"
echo "gain2 = $gain2_value"
echo "detector1_uv = $&detector1_uv"
echo "detector2_uv = $&detector2_uv"
.endc
.end
