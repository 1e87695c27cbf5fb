agreement: whole modulator from reset at a DC input, 200 cycles for the model comparison

.options klu bypass=1
.param xin=0
.include sources.inc
.include modulator_drive.inc

.control
set filetype=binary
save v(p1) v(p2) v(vcmx) v(xdut.irst) v(xdut.d)
save v(xdut.u1) v(xdut.xint1.vx) v(xdut.sp1) v(xdut.sz1)
save v(xdut.u2) v(xdut.xint2.vx) v(xdut.xint2.sp) v(xdut.xint2.sz) v(xdut.xint2.xsampler.bs)
tran 0.1n 4.2u
write agreement.raw
.endc
.end
