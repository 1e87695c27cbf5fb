isrc static characteristics

* SUPPLY
vsup vdd 0 {vdd}
vblock vdd vdd_block 0

* BIAS SINK
iref vdd nref 10u
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
xmsink ib nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
xmsleep ib sleep_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
vsleep sleep_drive 0 {vdd}
rsleep sleep_drive sleep_b 50

* REFERENCES AND INPUTS
vvcmx vcmx_drive 0 0.85
rvcmx vcmx_drive vcmx 50
vvx vx_drive 0 0.85
rvx vx_drive vx 50
ve e_drive 0 {vdd}
re e_drive e 50
vz z_drive 0 {vdd}
rz z_drive z 50

* OUTPUT HELD
vout out_hold 0 0.75
vsense out out_hold 0

vp p_drive 0 0
rp p_drive p 50
x1 out vx vcmx e p z ib vdd_block 0 isrc

.control
save i(vsense) i(vblock) i(vvx) v(vdd) v(x1.tail)

* CROSSING CURRENT AND PEAK
dc vvx 0.05 1.0 0.005
let vsd_tail = v(vdd) - v(x1.tail)
meas dc ix find i(vsense) at=0.85
meas dc imax find i(vsense) at=0.1
meas dc tail_vsd find vsd_tail at=0.85
meas dc iactive find i(vblock) at=0.85
let ix_ua = ix * 1e6
let imax_ua = imax * 1e6
let tail_vsd_mv = tail_vsd * 1e3
let iactive_ua = iactive * 1e6
echo "ix_ua = $&ix_ua"
echo "imax_ua = $&imax_ua"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "iactive_ua = $&iactive_ua"
set ix_mid = "$&ix"

* OUTPUT DEPENDENCE
alter vout dc=0.25
dc vvx 0.05 1.0 0.005
meas dc ix_lo find i(vsense) at=0.85
let ix_lo_ua = ix_lo * 1e6
echo "ix_lo_ua = $&ix_lo_ua"
set ix_low = "$&ix_lo"

alter vout dc=1.25
dc vvx 0.05 1.0 0.005
meas dc ix_hi find i(vsense) at=0.85
let ix_hi_ua = ix_hi * 1e6
let spread_pct = 100 * abs($ix_low - ix_hi) / $ix_mid
echo "ix_hi_ua = $&ix_hi_ua"
echo "ix_spread_pct = $&spread_pct"

* LOAD ON VX
alter vout dc=0.75
alter vvx ac=1
set cvx_max = 0
foreach level 0.1 0.3 0.5 0.7 0.85 1.0
  alter vvx dc=$level
  ac lin 1 10meg 10meg
  let cvx = abs(imag(i(vvx))) / (2 * pi * 10e6) * 1e15
  if cvx > $cvx_max
    set cvx_max = "$&cvx"
  end
end
echo "cvx_max_ff = $cvx_max"
alter vvx ac=0

* HOLD, IDLE AND SLEEP
alter ve dc=0
alter vvx dc=0.1
alter vout dc=1.25
op
let ileak_na = abs(i(vsense)) * 1e9
let iidle_ua = abs(i(vblock)) * 1e6
echo "ileak_na = $&ileak_na"
echo "iidle_ua = $&iidle_ua"

alter iref dc=0
alter vsleep dc=0
op
let isleep_na = abs(i(vblock)) * 1e9
echo "isleep_na = $&isleep_na"

* The block alone must stay inside the 2 uA of the power-down row.
let failures = isleep_na gt 2000
echo "failures = $&failures"
.endc

.end
