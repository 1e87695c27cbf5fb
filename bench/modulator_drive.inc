* INPUT AND CONTROL
vvin vin_src 0 {0.75+0.4*xin}
rvin vin_src vin 50
ven en_src 0 {vdd}
ren en_src en 50
vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rrst rst_src rst 50

.include pinsig_core.inc
