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

.control
set filetype=binary
save v(p1) v(p2) v(en) v(xdut.irst) v(xdut.u1) v(xdut.d) v(xdut.sp1) v(xdut.sz1) v(xdut.xint1.vx) v(vcmx)
tran 0.1n 1.05u
write wakeup.raw
.endc
.end
