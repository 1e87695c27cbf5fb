modulator: whole modulator from reset at a DC input, 200 cycles

.param xin=0
.include sources.inc

* INPUT AND CONTROL
vvin vin_src 0 {0.75+0.4*xin}
rvin vin_src vin 50
ven en_src 0 {vdd}
ren en_src en 50
vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rrst rst_src rst 50

.include pinsig_core.inc

.csparam vdd_value={vdd}

.control
set filetype=binary
save v(p1) v(p2) v(xdut.irst) v(xdut.u1) v(xdut.d) v(xdut.sp1) v(xdut.sz1) v(xdut.u2) v(xdut.xint2.sp) v(xdut.xint2.sz) i(vdd)
tran 0.1n 4.25u
meas tran supply avg i(vdd) from=200n to=4.2u
let power_mw = -supply*vdd_value*1e3
echo "power_mw = $&power_mw"
write modulator.raw
.endc
.end
