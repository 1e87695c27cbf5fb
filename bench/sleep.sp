sleep: power-down supply current with the clocks running

.options klu

.include sources.inc

* INPUT AND CONTROL
vvin vin_src 0 0.85
rvin vin_src vin 50
ven en_src 0 0
ren en_src en 50
vrst rst_src 0 0
rrst rst_src rst 50

.include pinsig_core.inc

.control
save i(vdd)
tran 0.1n 300n
meas tran supply avg i(vdd) from=100n to=300n
let idd_ua = -supply*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
