* integrator1: first CBSC integrator, transfer in p2

.subckt integrator1 vin vrefp vrefn vcmx vmid d p1 p2 rst ib_zcd ib_isrc u1 sp spb sz szb ovf vdd vss
xsampler vin vrefp vrefn vcmx vx d p1 p2 sp spb sz szb vdd vss sampler1
xzcd vx vtrip zen vdd ib_zcd sz szb vdd vss zcd
xsource u1 vx vcmx e sp sz ib_isrc vdd vss isrc
xcontrol p2 sz rst u1 vx vcmx vmid sp spb e zen ovf vdd vss int_ctrl

* TRIP REFERENCE
* The detector compares Vx with vtrip, a quarter of the way from vcmx down to vmid, so it flips early and
* takes up most of the overshoot of the stop delay. Four equal poly units hold that 25 mV at every corner,
* and the detector's input pair adds about 10 mV. About 6.3 uA at tt flows from vcmx into vmid at all times, asleep too.
xrt1 vcmx vtrip vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
xrt2 vtrip rt2 vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
xrt4 rt3 vmid vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1

* FEEDBACK CAPACITOR
* Cf1 = 500 fF as two of the 250 fF units of Cs1, top plates on Vx1
xcf1a vx u1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1b vx u1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
.ends
