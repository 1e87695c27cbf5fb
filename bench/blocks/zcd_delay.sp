zcd delay, trip point, recovery, en gating and kick

* LOADS
* the first detector's own: z drives the sampler1 S switch, the charge source's kill
* switch, int_ctrl's and4 and flop and the sampler2 S1 driver, zb the S switch's PMOS
.subckt zload z zb vdd vss vcm
Xsn vcm z vcm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
Xkill vdd z vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2
Xand vdd vdd z vdd vss vss vdd vdd and_out sky130_fd_sc_hd__and4_2
Xflop z vdd vdd vss vss vdd vdd flop_q sky130_fd_sc_hd__dfrtn_1
Xs1 z vss vss vdd vdd s1_out sky130_fd_sc_hd__inv_1
Xsp vcm zb vcm vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
Cwz z vss 8f
Cwzb zb vss 6f
.ends

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vdut vdd1 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 0.85
Vload vload 0 0.85
Ven en_high 0 {vdd}

* BIAS SINKS
Iref vdd nbias 10u
Xsd nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
.subckt sink ib nbias vss
Xs ib nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
.ends

* DELAY AT 35 MV/NS
Vin1 src1 0 PWL(0 0.09 2n 0.09 4.0333n 0.7 12.605n 1.0)
Rin1 src1 inp1 50
Cx1 inp1 vss 300f
Rcm1 vcm_src inn1 50
Xdec1 inn1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Ren1 en_high en1 50
Xb1 ib1 nbias vss sink
x1 inp1 inn1 en1 en1 ib1 z1 zb1 vdd1 vss zcd
Xl1 z1 zb1 vdd vss vload zload

* DELAY AT 90 MV/NS
Vin2 src2 0 PWL(0 0.09 2n 0.09 4.0333n 0.7 7.3667n 1.0)
Rin2 src2 inp2 50
Cx2 inp2 vss 300f
Rcm2 vcm_src inn2 50
Xdec2 inn2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Ren2 en_high en2 50
Xb2 ib2 nbias vss sink
x2 inp2 inn2 en2 en2 ib2 z2 zb2 vdd vss zcd
Xl2 z2 zb2 vdd vss vload zload

* TRIP POINT, 1 MV/NS UP AND DOWN
Vin3 src3 0 PWL(0 0.80 2n 0.80 82n 0.88 162n 0.80)
Rin3 src3 inp3 50
Cx3 inp3 vss 300f
Rcm3 vcm_src inn3 50
Xdec3 inn3 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Ren3 en_high en3 50
Xb3 ib3 nbias vss sink
x3 inp3 inn3 en3 en3 ib3 z3 zb3 vdd vss zcd
Xl3 z3 zb3 vdd vss vload zload

* RECOVERY FROM A PRESET
Vin4 src4 0 PWL(0 0.95 5n 0.95 5.1n 0.09)
Rin4 src4 inp4 50
Cx4 inp4 vss 300f
Rcm4 vcm_src inn4 50
Xdec4 inn4 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Ren4 en_high en4 50
Xb4 ib4 nbias vss sink
x4 inp4 inn4 en4 en4 ib4 z4 zb4 vdd vss zcd
Xl4 z4 zb4 vdd vss vload zload

* EN GATING
* en and on switch together, as in the second integrator. The first keeps on tied high.
Vin5 src5 0 0.09
Rin5 src5 inp5 50
Cx5 inp5 vss 300f
Rcm5 vcm_src inn5 50
Xdec5 inn5 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Ven5 en_src5 0 PULSE({vdd} 0 5n 100p 100p 5n 100n)
Ren5 en_src5 en5 50
Xb5 ib5 nbias vss sink
x5 inp5 inn5 en5 en5 ib5 z5 zb5 vdd vss zcd
Xl5 z5 zb5 vdd vss vload zload

* KICK
* Vx is driven through the feedback capacitance as in the integrator, so the
* node is not held by the source resistance. 100 Meg only sets its DC level.
Vout6 out6 0 PWL(0 0 2n 0 22n 1.25)
Cf6 out6 inp6 500f
Cs6 inp6 vss 300f
Rdc6 init6 inp6 100Meg
Vinit6 init6 0 0.6
Rcm6 vcm_src inn6 50
Xdec6 inn6 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Ren6 en_high en6 50
Xb6 ib6 nbias vss sink
x6 inp6 inn6 en6 en6 ib6 z6 zb6 vdd vss zcd
Xl6 z6 zb6 vdd vss vload zload

.control
save v(inp1) v(inn1) v(z1) v(inp2) v(inn2) v(z2) v(inp3) v(inn3) v(z3)
+ v(inp4) v(inn4) v(z4) v(en5) v(z5) v(inp6) v(inn6) v(z6) v(vdd) i(Vdut)
tran 20p 164n
let half = 0.5*v(vdd)[0]

* DELAY
meas tran tx1 when v(inp1)=v(inn1) rise=1
meas tran tz1 when v(z1)=$&half fall=1
let delay = (tz1 - tx1)*1e9
echo "delay_ns = $&delay"
meas tran tx2 when v(inp2)=v(inn2) rise=1
meas tran tz2 when v(z2)=$&half fall=1
let delay90 = (tz2 - tx2)*1e9
echo "delay90_ns = $&delay90"

* TRIP POINT AND HYSTERESIS
meas tran tup3 when v(z3)=$&half fall=1
meas tran vup3 find v(inp3) at=$&tup3
meas tran vcm3 find v(inn3) at=$&tup3
meas tran tdn3 when v(z3)=$&half rise=1
meas tran vdn3 find v(inp3) at=$&tdn3
let offset = (vup3 - vcm3)*1e3
let hysteresis = (vup3 - vdn3)*1e3
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"

* RECOVERY
meas tran tx4 when v(inp4)=v(inn4) fall=1
meas tran tz4 when v(z4)=$&half rise=1
let recovery = (tz4 - tx4)*1e9
echo "recovery_ns = $&recovery"

* EN GATING
* en and on switch together, as in the second integrator. The first keeps on tied high.
meas tran te5 when v(en5)=$&half fall=1
meas tran tz5 when v(z5)=$&half fall=1
let en_off = (tz5 - te5)*1e9
echo "en_off_ns = $&en_off"
meas tran ter5 when v(en5)=$&half rise=1
meas tran tzr5 when v(z5)=$&half rise=1
let en_on = (tzr5 - ter5)*1e9
echo "en_on_ns = $&en_on"

* KICK
meas tran tz6 when v(z6)=$&half fall=1
let ta6 = tz6 - 3n
let tb6 = tz6 - 1n
let tc6 = tz6 - 0.5n
let td6 = tz6 + 2n
meas tran va6 find v(inp6) at=$&ta6
meas tran vb6 find v(inp6) at=$&tb6
let slope6 = (vb6 - va6)/(tb6 - ta6)
let dev6 = v(inp6) - vb6 - slope6*(time - tb6)
meas tran devmax6 max dev6 from=$&tc6 to=$&td6
meas tran devmin6 min dev6 from=$&tc6 to=$&td6
let kick = 1e3*max(abs(devmax6), abs(devmin6))
echo "kick_mv = $&kick"

* SUPPLY CURRENT
meas tran ihigh avg i(Vdut) from=1n to=2n
meas tran ilow avg i(Vdut) from=20n to=30n
let iq = 1e6*max(abs(ihigh), abs(ilow))
echo "iq_ua = $&iq"
.endc
.end
