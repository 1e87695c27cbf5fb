ctrl_sequence: enable, wake-up reset, overload reset, rst and sleep current

.param period=20n
.csparam period=20n

* SUPPLIES
vdut vddd 0 {vdd}

* CLOCKS
* p1 is high from 0.55 to 10.05 ns of every cycle, p2 from 10.55 to 20.05 ns
vp1 p1s 0 pulse(0 {vdd} 0.5n 100p 100p 9.4n {period})
rp1 p1s p1 50
vp2 p2s 0 pulse(0 {vdd} 10.5n 100p 100p 9.4n {period})
rp2 p2s p2 50

* CONTROLS
* en rises in p2 of cycle 15, falls in p2 of cycle 41 and rises again in p2 of cycle 50.
* rst is a pulse from mid-p2 of cycle 32 to p1 of cycle 33.
ven ens 0 pwl(0 0 {15.75*period} 0 {15.75*period+0.1n} {vdd} {41.75*period} {vdd} {41.75*period+0.1n} 0
+ {50.75*period} 0 {50.75*period+0.1n} {vdd})
ren ens en 50
vrst rsts 0 pwl(0 0 {32.5*period+0.3n} 0 {32.5*period+0.4n} {vdd} {33.15*period+0.7n} {vdd} {33.15*period+0.8n} 0)
rrst rsts rst 50

* OVERLOAD FLAGS
* Each flag moves 0.3 ns after its integrator's phase ends and is sampled at the next fall of p1:
* a single ovf1 sampled in cycle 23, then ovf2 in cycle 28 and ovf1 in cycle 29, two in a row.
vovf1 ovf1s 0 pwl(0 0 {23*period+0.3n} 0 {23*period+0.4n} {vdd} {24*period+0.3n} {vdd} {24*period+0.4n} 0
+ {29*period+0.3n} 0 {29*period+0.4n} {vdd} {30*period+0.3n} {vdd} {30*period+0.4n} 0)
rovf1 ovf1s ovf1 50
vovf2 ovf2s 0 pwl(0 0 {27.5*period+0.3n} 0 {27.5*period+0.4n} {vdd} {28.5*period+0.3n} {vdd} {28.5*period+0.4n} 0)
rovf2 ovf2s ovf2 50

x1 p1 p2 en rst ovf1 ovf2 p1g p2g sleep irst vddd 0 ctrl

* LOADS
cp1g p1g 0 150f
cp2g p2g 0 150f
csleep sleep 0 50f
cirst irst 0 100f

.control
save v(vddd) v(p1g) v(p2g) v(sleep) v(irst) i(vdut)
let stop = 58 * period
tran 50p $&stop
let vh = v(vddd)[0] / 2
let high = 0.9 * v(vddd)[0]

* Every edge of irst must follow the clock or pin edge that causes it within a tenth of a cycle.
let late = 0.1
let p1_fall = 10.05e-9
let failures = 0

* ASLEEP BEFORE EN
let t_check = 15 * period
let t_from = 2.5 * period
let t_to = 15.7 * period
meas tran irst_asleep find v(irst) at=$&t_check
meas tran sleep_asleep find v(sleep) at=$&t_check
meas tran p1g_asleep max v(p1g) from=$&t_from to=$&t_to
meas tran p2g_asleep max v(p2g) from=$&t_from to=$&t_to
let asleep_errors = (irst_asleep lt vh) + (sleep_asleep lt vh) + (p1g_asleep gt 0.2) + (p2g_asleep gt 0.2)
echo "asleep_errors = $&asleep_errors"
let failures = failures + asleep_errors

* WAKE-UP RELEASE
* en rises in p2, so irst must fall on the fifth fall of p1 after the synchroniser's two rises of p1
let t_en = 15.75 * period + 0.05e-9
meas tran t_release when v(irst)=$&vh fall=1 td=$&t_en
let release_cycles = (t_release - t_en) / period
echo "release_cycles = $&release_cycles"
let failures = failures + (release_cycles lt 5.75) + (release_cycles gt (5.75 + late))

* RUNNING
let t_sleep = 25 * period
let t_p1 = 25.25 * period
let t_p2 = 25.75 * period
meas tran sleep_running find v(sleep) at=$&t_sleep
meas tran p1g_running find v(p1g) at=$&t_p1
meas tran p2g_running find v(p2g) at=$&t_p2
let running_errors = (sleep_running gt vh) + (p1g_running lt high) + (p2g_running lt high)
echo "running_errors = $&running_errors"
let failures = failures + running_errors

* SINGLE FLAG
let t_from = 21.75 * period + 0.05e-9 + late * period
let t_to = 29.25 * period
meas tran irst_single max v(irst) from=$&t_from to=$&t_to
let single_flag_errors = irst_single gt vh
echo "single_flag_errors = $&single_flag_errors"
let failures = failures + single_flag_errors

* TWO FLAGS IN A ROW
* irst must be high for exactly the cycle that follows the second sampled flag
let t_on = 29 * period + p1_fall
let t_off = 30 * period + p1_fall
let t_from = 28.5 * period
meas tran t_overload_on when v(irst)=$&vh rise=1 td=$&t_from
meas tran t_overload_off when v(irst)=$&vh fall=1 td=$&t_on
let overload_start_cycles = (t_overload_on - t_on) / period
let overload_end_cycles = (t_overload_off - t_off) / period
let overload_cycles = (t_overload_off - t_overload_on) / period
echo "overload_start_cycles = $&overload_start_cycles"
echo "overload_end_cycles = $&overload_end_cycles"
echo "overload_cycles = $&overload_cycles"
let failures = failures + (overload_start_cycles lt 0) + (overload_start_cycles gt late)
let failures = failures + (overload_end_cycles lt 0) + (overload_end_cycles gt late)

* RST
* rst asserts irst at once, releases it at once and leaves the wake-up sequence alone
let t_rst_on = 32.5 * period + 0.35e-9
let t_rst_off = 33.15 * period + 0.75e-9
let t_from = 30 * period + p1_fall + late * period
let t_to = t_rst_on
meas tran irst_before_rst max v(irst) from=$&t_from to=$&t_to
let t_from = t_rst_on - 0.1 * period
meas tran t_rst_assert when v(irst)=$&vh rise=1 td=$&t_from
meas tran t_rst_release when v(irst)=$&vh fall=1 td=$&t_rst_on
let rst_assert_cycles = (t_rst_assert - t_rst_on) / period
let rst_release_cycles = (t_rst_release - t_rst_off) / period
echo "rst_assert_cycles = $&rst_assert_cycles"
echo "rst_release_cycles = $&rst_release_cycles"
let failures = failures + (irst_before_rst gt vh)
let failures = failures + (rst_assert_cycles lt 0) + (rst_assert_cycles gt late)
let failures = failures + (rst_release_cycles lt 0) + (rst_release_cycles gt late)
let t_from = t_rst_off + late * period
let t_to = 41.75 * period
meas tran irst_after_rst max v(irst) from=$&t_from to=$&t_to
let restart_errors = irst_after_rst gt vh
echo "restart_errors = $&restart_errors"
let failures = failures + restart_errors

* ASLEEP AFTER EN FALLS
let t_en_off = 41.75 * period + 0.05e-9
meas tran t_sleep_reset when v(irst)=$&vh rise=1 td=$&t_en_off
let sleep_reset_cycles = (t_sleep_reset - t_en_off) / period
echo "sleep_reset_cycles = $&sleep_reset_cycles"
let failures = failures + (sleep_reset_cycles lt 0) + (sleep_reset_cycles gt late)
let t_check = 50 * period
let t_from = 42.25 * period
let t_to = 50.7 * period
meas tran irst_asleep_again find v(irst) at=$&t_check
meas tran sleep_asleep_again find v(sleep) at=$&t_check
meas tran p1g_asleep_again max v(p1g) from=$&t_from to=$&t_to
meas tran p2g_asleep_again max v(p2g) from=$&t_from to=$&t_to
let asleep_again_errors = (irst_asleep_again lt vh) + (sleep_asleep_again lt vh)
let asleep_again_errors = asleep_again_errors + (p1g_asleep_again gt 0.2) + (p2g_asleep_again gt 0.2)
echo "asleep_again_errors = $&asleep_again_errors"
let failures = failures + asleep_again_errors

* WAKE-UP AFTER SLEEP
let t_en_again = 50.75 * period + 0.05e-9
meas tran t_release_again when v(irst)=$&vh fall=1 td=$&t_en_again
let release_again_cycles = (t_release_again - t_en_again) / period
echo "release_again_cycles = $&release_again_cycles"
let failures = failures + (release_again_cycles lt 5.75) + (release_again_cycles gt (5.75 + late))

* SLEEP CURRENT
* The clocks keep running in sleep, and the block alone must stay inside the 2 uA of the power-down row.
let t_from = 43 * period
let t_to = 50.5 * period
meas tran isleep avg i(vdut) from=$&t_from to=$&t_to
let isleep_na = -1e9 * isleep
echo "isleep_na = $&isleep_na"
let failures = failures + (isleep_na gt 2000)

echo "failures = $&failures"
.endc
.end
