wakeup: whole modulator from its sleep operating point, enable rises with the clocks running

.options klu reltol=1e-4

.include sources.inc

* INPUT AND CONTROL
* The operating point is taken with en low, so every node starts where sleep leaves it.
vvin vin_src 0 0.85
rvin vin_src vin 50
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_src en 50
vrst rst_src 0 0
rrst rst_src rst 50

.include pinsig_core.inc

* CALIBRATION KICK
* As in int1_linearity, ccal is 1e-21 F in the measured run and 20 fF in a short second run, in which
* vkick steps u1 twice in the p1 phase after the first transfer (194.9 ns) while Vx1 floats, so the post
* fits Vx1's charge line on this bench's own netlist.
ccal xdut.u1 kick 1e-21
vkick kick 0 pwl(0 0 201.8n 0 202.1n 0.2 205.4n 0.2 205.7n -0.15 209n -0.15 209.3n 0)

.control
set filetype=binary
save v(p1) v(p2) v(en) v(xdut.irst) v(xdut.u1) v(xdut.d) v(xdut.sp1) v(xdut.sz1) v(xdut.xint1.vx) v(vcmx) v(kick)
tran 0.1n 1.05u
write wakeup.raw
alter ccal 20f
tran 0.1n 212n
write wakeup_calibration.raw
.endc
.end
