isrc charge phase on the integrator load

* SUPPLY
vsup vdd 0 {vdd}
vblock_full vdd vdd_full 0
vblock_small vdd vdd_small 0

* REFERENCES
vvcmx vcmx_drive 0 0.85
rvcmx vcmx_drive vcmx 50
vvmid vmid_drive 0 0.75
rvmid vmid_drive vmid 50

* BIAS SINKS
iref vdd nref 20u
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2
xmsink_full ib_full nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
xmsink_small ib_small nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* PRESET AND ENABLE
vpreset preset_drive 0 PULSE(0 {vdd} 0.2n 0.1n 0.1n 1.1n 40n)
rpreset preset_drive preset 50
ve e_drive 0 PULSE(0 {vdd} 1.4n 0.1n 0.1n 8.1n 40n)
re e_drive e 50
vz_full z_full_drive 0 {vdd}
rz_full z_full_drive z_full 50
vz_small z_small_drive 0 {vdd}
rz_small z_small_drive z_small 50

* FULL-SCALE STEP
x1 out_full_dut vx_full vcmx e preset z_full ib_full vdd_full 0 isrc
vsense_full out_full_dut out_full 0
xcf1a vx_full out_full sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1b vx_full out_full sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1 vx_full vmid sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
* detector gate, switch junctions and wire, estimated
cvx_full vx_full 0 45f
xcs2a vcmx out_full sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcs2b vcmx out_full sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
cwire_full out_full 0 20f
xmpreset_full out_full preset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SMALL STEP
x2 out_small_dut vx_small vcmx e preset z_small ib_small vdd_small 0 isrc
vsense_small out_small_dut out_small 0
xcf1c vx_small out_small sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1d vx_small out_small sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1s vx_small vmid sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
* detector gate, switch junctions and wire, estimated
cvx_small vx_small 0 45f
xcs2c vcmx out_small sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
xcs2d vcmx out_small sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
cwire_small out_small 0 20f
xmpreset_small out_small preset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear integration, because the trapezoidal rule rings on i(vsense_full) after the kill.
.option method=gear

* u at u0 and vx at vcmx, as left by the previous transfer
.ic v(out_full)=1.25 v(vx_full)=0.85 v(out_small)=0.25 v(vx_small)=0.85

.control
save v(vdd) v(e) v(vcmx) v(vx_full) v(vx_small) v(z_full) v(out_full) v(out_small) i(vsense_full) i(vsense_small) i(vblock_full)

* CHARGE WITH Z HELD HIGH
tran 20p 20n
let half = v(vdd)[0] / 2
meas tran t_enable when v(e)=half rise=1
meas tran vx_start min v(vx_full) from=0 to=t_enable
meas tran t_cross when v(vx_full)=v(vcmx) rise=1 td=t_enable
meas tran t_cross_small when v(vx_small)=v(vcmx) rise=1 td=t_enable
let slope_full = deriv(v(vx_full))
let slope_small = deriv(v(vx_small))
meas tran slope find slope_full at=t_cross
meas tran slope_s find slope_small at=t_cross_small
meas tran i_cross find i(vsense_full) at=t_cross
let charge_ns = (t_cross - t_enable) * 1e9
let charge_small_ns = (t_cross_small - t_enable) * 1e9
let slope_mv_ns = slope * 1e-6
let slope_small_mv_ns = slope_s * 1e-6
let vx_start_mv = vx_start * 1e3
let i_cross_ua = i_cross * 1e6
echo "vx_start_mv = $&vx_start_mv"
echo "charge_ns = $&charge_ns"
echo "charge_small_ns = $&charge_small_ns"
echo "slope_mv_ns = $&slope_mv_ns"
echo "slope_small_mv_ns = $&slope_small_mv_ns"
echo "i_cross_ua = $&i_cross_ua"

* KILL BY Z
* e falls a gate delay after z, as in the control logic, so the kill switch works alone for 0.3 ns.
let z_delay = t_cross + 50p
let e_width = t_cross + 0.4n - 1.55n
let high = v(vdd)[0]
alter @vz_full[pulse] = [ $&high 0 $&z_delay 100p 100p 20n 40n ]
alter @ve[pulse] = [ 0 $&high 1.4n 100p 100p $&e_width 40n ]
tran 20p 20n
let half = v(vdd)[0] / 2
meas tran t_start when v(e)=half rise=1
meas tran t_stop when v(z_full)=half fall=1
meas tran t_off when i(vsense_full)=1.5u fall=1 td=t_stop
let t_end = t_start + 8n
meas tran vx_peak max v(vx_full) from=t_stop to=t_end
meas tran idd_avg avg i(vblock_full) from=0 to=20n
let kill_ns = (t_off - t_stop) * 1e9
let overshoot_mv = (vx_peak - 0.85) * 1e3
let idd_avg_ua = idd_avg * 1e6
echo "kill_ns = $&kill_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "idd_avg_ua = $&idd_avg_ua"
.endc

.end
