* CLOCK, SLEEP AND RESET DRIVERS OF CTRL
* The cells of ctrl that drive p1g, p2g, sleep and irst, with its instance and net names. The first-integrator
* benches hold en high and tie ovf1 and ovf2 low, so there ctrl's flip-flops only count the wake-up reset
* down and then hold seq5 high and ovl low. The or3b_4 gets those two levels tied and passes rst alone.
* cclk stands for the clock pins of the nine flip-flops on p1e. With 11 fF the edges of p1g stay within
* 4 ps of the whole ctrl's at tt, slow and fast (bench/blocks/ctrl_drivers.sp), against 23 to 56 ps early
* without it.
.subckt ctrl_drivers p1 p2 en rst p1g p2g sleep irst vdd vss
x1 p1 en vss vss vdd vdd p1e sky130_fd_sc_hd__and2_4
x2 p1e vss vss vdd vdd p1g sky130_fd_sc_hd__clkbuf_16
x3 p2 en vss vss vdd vdd p2e sky130_fd_sc_hd__and2_4
x4 p2e vss vss vdd vdd p2g sky130_fd_sc_hd__clkbuf_16
x5 en vss vss vdd vdd sleep sky130_fd_sc_hd__inv_2
x20 rst vss vdd vss vss vdd vdd irst sky130_fd_sc_hd__or3b_4
cclk p1e vss 11f
.ends
