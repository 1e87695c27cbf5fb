latch_decide: quantizer delay, offset, kickback and supply current

* SUPPLIES
vdut vddd 0 {vdd}
vload vddl 0 {vdd}
vkick vddk 0 {vdd}

* CLOCK
vclk clks 0 pulse(0 {vdd} 0.5n 100p 100p 9.4n 20n)
rclk clks clk 50

* INPUTS
* the pattern toggles d on every decision: -100, +1, -1, +100 mV, twice,
* then a slow ramp of 0.2 mV a cycle finds the systematic offset
vmid mids 0 0.75
rmid mids inn 50
vinp inps 0 pwl(0 0.65 23n 0.65 23.1n 0.751 43n 0.751 43.1n 0.749 63n 0.749 63.1n 0.85
+ 83n 0.85 83.1n 0.65 103n 0.65 103.1n 0.751 123n 0.751 123.1n 0.749 143n 0.749 143.1n 0.85
+ 163n 0.85 163.1n 0.65 183n 0.65 183.1n 0.7459 983n 0.7539)
rinp inps inp 50

x1 inp inn clk d db vddd 0 latch

* OUTPUT LOADS
* d drives both samplers' DAC logic and the output buffer, db only its wire
xld1 d 0 0 vddl vddl nd1 sky130_fd_sc_hd__inv_1
xld2 d 0 0 vddl vddl nd2 sky130_fd_sc_hd__inv_1
xld3 d vddl 0 0 vddl vddl nd3 sky130_fd_sc_hd__nand2_1
xld4 d vddl 0 0 vddl vddl nd4 sky130_fd_sc_hd__nand2_1
xld5 d 0 0 vddl vddl nd5 sky130_fd_sc_hd__buf_4
cwd d 0 15f
cwdb db 0 15f

* KICKBACK
* a second latch with inp on a 100 fF node fed through 10 kohm
vinpk inpks 0 0.751
rinpk inpks inpk 10k
cinpk inpk 0 100f
rmidk mids innk 50
x2 inpk innk clk dk dbk vddk 0 latch

.control
save v(vddd) v(clk) v(inp) v(inn) v(d) v(db) v(inpk) i(vdut)
tran 20p 990n
let vh = v(vddd)[0] / 2

* DELAY
meas tran t1r trig v(clk) val=$&vh td=105n fall=1 targ v(d) val=$&vh td=105n rise=1
meas tran t1f trig v(clk) val=$&vh td=125n fall=1 targ v(d) val=$&vh td=125n fall=1
meas tran tbr trig v(clk) val=$&vh td=145n fall=1 targ v(d) val=$&vh td=145n rise=1
meas tran tbf trig v(clk) val=$&vh td=165n fall=1 targ v(d) val=$&vh td=165n fall=1
let delay_ns = 1e9 * max(t1r, t1f)
let delay_big_ns = 1e9 * max(tbr, tbf)
echo "delay_ns = $&delay_ns"
echo "delay_big_ns = $&delay_big_ns"

* DECISIONS
* d read late in each hold phase must follow the sign of the pattern, including the 1 mV steps
let wrong_decisions = 0
let expected = vector(9) % 2
let cycle = 0
while cycle < 9
  let t_read = cycle * 20e-9 + 18e-9
  meas tran d_read find v(d) at=$&t_read
  let wrong_decisions = wrong_decisions + ((d_read gt vh) ne expected[cycle])
  let cycle = cycle + 1
end
echo "wrong_decisions = $&wrong_decisions"

* HOLD
* d must stay put through the next reset phase, read from 5 ns after its decision to the next one
meas tran dlow max v(d) from=135n to=150n
meas tran dhigh min v(d) from=155n to=170n
let hold_mv = 1e3 * max(dlow, 2 * vh - dhigh)
echo "hold_mv = $&hold_mv"

* OFFSET
meas tran tflip when v(d)=$&vh td=185n rise=1
let tin = tflip - 0.9e-9
meas tran vflip find v(inp) at=$&tin
meas tran vref avg v(inn) from=900n to=980n
let offset_mv = abs(1e3 * (vflip - vref) - 0.1)
echo "offset_mv = $&offset_mv"

* KICKBACK
meas tran kmax max v(inpk) from=120n to=140n
meas tran kmin min v(inpk) from=120n to=140n
let kick_mv = 1e3 * max(kmax - 0.751, 0.751 - kmin)
echo "kick_mv = $&kick_mv"

* SUPPLY
meas tran iavg avg i(vdut) from=100n to=180n
let iavg_ua = -1e6 * iavg
echo "iavg_ua = $&iavg_ua"
echo "failures = $&wrong_decisions"
.endc
.end
