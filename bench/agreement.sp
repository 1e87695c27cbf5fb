agreement: whole modulator from reset at a DC input, 200 cycles for the function, power and model rows

.options klu bypass=1
.param xin=0
.include sources.inc
.include modulator_drive.inc

.csparam vdd_value={vdd}

.control
set filetype=binary
save v(p1) v(p2) v(vcmx) v(xdut.irst) v(xdut.d) i(vdd)
save v(xdut.u1) v(xdut.xint1.vx) v(xdut.sp1) v(xdut.sz1)
save v(xdut.u2) v(xdut.xint2.vx) v(xdut.xint2.sp) v(xdut.xint2.sz) v(xdut.xint2.xsampler.bs)
tran 0.1n 4.2u
meas tran supply avg i(vdd) from=200n to=4.18u
let power_mw = -supply*vdd_value*1e3
echo "power_mw = $&power_mw"
write agreement.raw
.endc
.end
