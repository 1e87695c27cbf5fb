ctrl_sequence: enable, reset sequencing, overload reset and sleep current

* SUPPLIES
vdut vddd 0 {vdd}

* CLOCKS
* p1 is high from 0.55 to 10.05 ns of every 20 ns, p2 from 10.55 to 20.05 ns
vp1 p1s 0 pulse(0 {vdd} 0.5n 100p 100p 9.4n 20n)
rp1 p1s p1 50
vp2 p2s 0 pulse(0 {vdd} 10.5n 100p 100p 9.4n 20n)
rp2 p2s p2 50

* CONTROLS
* en rises in p2 at 315 ns and falls in p2 at 835 ns, rst pulses in mid-cycle
ven ens 0 pwl(0 0 315n 0 315.1n {vdd} 835n {vdd} 835.1n 0)
ren ens en 50
vrst rsts 0 pwl(0 0 650.3n 0 650.4n {vdd} 663.7n {vdd} 663.8n 0)
rrst rsts rst 50

* OVERLOAD FLAGS
* each flag moves 0.3 ns after its phase ends: a single ovf1 sampled at 470 ns,
* then ovf2 sampled at 570 ns and ovf1 at 590 ns, two in a row
vovf1 ovf1s 0 pwl(0 0 460.3n 0 460.4n {vdd} 480.3n {vdd} 480.4n 0
+ 580.3n 0 580.4n {vdd} 600.3n {vdd} 600.4n 0)
rovf1 ovf1s ovf1 50
vovf2 ovf2s 0 pwl(0 0 550.3n 0 550.4n {vdd} 570.3n {vdd} 570.4n 0)
rovf2 ovf2s ovf2 50

x1 p1 p2 en rst ovf1 ovf2 p1g p2g sleep irst vddd 0 ctrl

* LOADS
cp1g p1g 0 150f
cp2g p2g 0 150f
csleep sleep 0 50f
cirst irst 0 100f

.control
save v(vddd) v(p1g) v(p2g) v(sleep) v(irst) i(vdut)
tran 50p 1100n
let vh = v(vddd)[0] / 2
let failures = 0

* FIRST SLEEP
meas tran irst_s1 find v(irst) at=300n
meas tran sleep_s1 find v(sleep) at=300n
meas tran p1g_s1 max v(p1g) from=50n to=314n
meas tran p2g_s1 max v(p2g) from=50n to=314n
let failures = failures + (irst_s1 lt vh) + (sleep_s1 lt vh) + (p1g_s1 gt 0.2) + (p2g_s1 gt 0.2)

* RELEASE AFTER EN
* expected on the falling edge of p1 at 430.05 ns
meas tran trel when v(irst)=$&vh fall=1 td=320n
let irst_release_ns = 1e9 * (trel - 315.05e-9)
echo "irst_release_ns = $&irst_release_ns"
let failures = failures + (trel lt 430.05e-9) + (trel gt 431.5e-9)
meas tran sleep_run find v(sleep) at=500n
meas tran p1g_run find v(p1g) at=505n
meas tran p2g_run find v(p2g) at=515n
let failures = failures + (sleep_run gt vh) + (p1g_run lt 1.8 * vh) + (p2g_run lt 1.8 * vh)

* SINGLE FLAG
meas tran irst_single max v(irst) from=432n to=585n
let failures = failures + (irst_single gt vh)

* TWO FLAGS IN A ROW
* reset from the p1 edge at 590.05 ns to the one at 610.05 ns
meas tran tovl_on when v(irst)=$&vh rise=1 td=560n
meas tran tovl_off when v(irst)=$&vh fall=1 td=595n
let ovl_pulse_ns = 1e9 * (tovl_off - tovl_on)
echo "ovl_pulse_ns = $&ovl_pulse_ns"
let failures = failures + (tovl_on lt 590.05e-9) + (tovl_on gt 591.5e-9)
let failures = failures + (tovl_off lt 610.05e-9) + (tovl_off gt 611.5e-9)
meas tran irst_after max v(irst) from=612n to=650n
let failures = failures + (irst_after gt vh)

* RST
* irst follows rst both ways through the or3b, and the sequence is not restarted
meas tran irst_rst find v(irst) at=652n
meas tran trel_rst when v(irst)=$&vh fall=1 td=655n
meas tran irst_seq max v(irst) from=666n to=830n
let failures = failures + (irst_rst lt vh) + (trel_rst lt 663.75e-9) + (trel_rst gt 665.0e-9) + (irst_seq gt vh)

* SECOND SLEEP
meas tran irst_s2 find v(irst) at=837n
meas tran sleep_s2 find v(sleep) at=837n
meas tran p1g_s2 max v(p1g) from=845n to=1100n
meas tran p2g_s2 max v(p2g) from=845n to=1100n
let failures = failures + (irst_s2 lt vh) + (sleep_s2 lt vh) + (p1g_s2 gt 0.2) + (p2g_s2 gt 0.2)
echo "failures = $&failures"

* SLEEP CURRENT
meas tran isleep avg i(vdut) from=900n to=1100n
let isleep_na = -1e9 * isleep
echo "isleep_na = $&isleep_na"
.endc
.end
