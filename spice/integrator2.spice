* integrator2: second CBSC integrator, samples u1 in p2 and transfers in p1

.subckt integrator2 u1 s1p s1pb s1z vrefp vrefn vcmx vmid d p1 p2 rst ib_zcd ib_isrc u2 ovf vdd vss
xsampler u1 vmid vrefp vrefn vcmx vx d p1 p2 s1p s1pb s1z sp spb sz szb vdd vss sampler2
xzcd vx vtrip zen zen ib_zcd sz szb vdd vss zcd
xsource u2 vx vcmx e sp sz ib_isrc vdd vss isrc
xcontrol p1 sz rst u2 vx vcmx vmid sp spb e zen ovf vdd vss int_ctrl

* TRIP REFERENCE
* The detector compares Vx with vtrip, a quarter of the way from vcmx down to vmid, so it flips early and
* takes up most of the overshoot of the stop delay. Four equal poly units hold that 25 mV at every corner,
* and the detector's input pair adds about 10 mV. About 6.3 uA at tt flows from vcmx into vmid at all times, asleep too.
xrt1 vcmx vtrip vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
xrt2 vtrip rt2 vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
xrt4 rt3 vmid vss sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1

* FEEDBACK CAPACITOR
* Cf2 = 500 fF as eight 62.5 fF units, the unit of Cs2 and Cd2
xcf2a vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcf2b vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcf2c vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcf2d vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcf2e vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcf2f vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcf2g vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcf2h vx u2 sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1

* OUTPUT LOAD
* u2 drives only the latch, so without a load the same charge source crosses at four times u1's slope.
* The latch reads u2 while Vx2 still rests above vcmx, so u2 reads high by 1.09 (Vx2 - vcmx). With
* 150 fF that was 0.31 units at fast, and after a reset at -0.8 the latch kept d at +1 for a second
* cycle and the loop overloaded. 375 fF brings Vx2's rest level to less than half and still leaves INT2's
* opening 2.1 ns or more before p1 falls at slow.
xcu2 u2 vss sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 MF=1

* ESTIMATED WIRE LOADS
cw_vx vx vss 10f
cw_u2 u2 vss 12f
cw_sz sz vss 8f
cw_szb szb vss 6f
cw_sp sp vss 5f
cw_e e vss 4f
.ends
