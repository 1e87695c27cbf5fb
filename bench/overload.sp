overload: whole modulator from reset at 0.5 FS, 20 cycles at +1.2 FS, 20 at -1.2 FS, then 0.5 FS for 100 cycles

.include sources.inc

* INPUT AND CONTROL
* The input moves in p2 (t = 491, 891 and 1291 ns), so the p1 that follows samples the new level.
* meas/overload.py holds the same schedule.
vvin vin_src 0 pwl(0 0.95 491n 0.95 492n 1.23 891n 1.23 892n 0.27 1291n 0.27 1292n 0.95)
rvin vin_src vin 50
ven en_src 0 {vdd}
ren en_src en 50
vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rrst rst_src rst 50

.include pinsig_core.inc

.control
set filetype=binary
save v(p1) v(p2) v(vin) v(xdut.irst) v(xdut.u1) v(xdut.u2) v(xdut.d) v(xdut.sp1) v(xdut.sz1) v(xdut.xint1.vx)
tran 0.1n 3.35u
write overload.raw
.endc
.end
