* WHOLE MODULATOR
* dout drives the decimator's input flop (on the bench supply, so its clocking stays out of the
* modulator's current) and a short wire.
xdut vin vrefp vrefn vmid vcmx ibias p1 p2 en rst dout vdd vss pinsig
xload p1 dout vss vss vbench vbench dout_q sky130_fd_sc_hd__dfxtp_1
cw_dout dout vss 20f
.include ../spice/pinsig.spice
