* pinsig: second-order single-bit CBSC delta-sigma modulator

.include integrator1.spice
.include integrator2.spice

.subckt pinsig vin vrefp vrefn vmid vcmx ibias p1 p2 en rst dout vdd vss
xctrl p1 p2 en rst ovf1 ovf2 p1g p2g sleep irst vdd vss ctrl
xbias ibias sleep ib_zcd1 ib_zcd2 ib_isrc1 ib_isrc2 vcmx vmid vrefp vrefn vdd vss bias
xint1 vin vrefp vrefn vcmx vmid d p1g p2g irst ib_zcd1 ib_isrc1 u1 sp1 spb1 sz1 szb1 ovf1 vdd vss integrator1
xint2 u1 sp1 spb1 sz1 vrefp vrefn vcmx vmid d p1g p2g irst ib_zcd2 ib_isrc2 u2 ovf2 vdd vss integrator2
xlatch u2 vmid p1g d db vdd vss latch

* OUTPUT
xout d vss vss vdd vdd dout sky130_fd_sc_hd__buf_4

* ESTIMATED WIRE LOADS
cw_u1 u1 vss 20f
cw_d d vss 15f
cw_db db vss 15f
cw_p1g p1g vss 40f
cw_p2g p2g vss 40f
cw_irst irst vss 30f
.ends
