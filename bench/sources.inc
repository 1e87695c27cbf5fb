* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* REFERENCES THROUGH 50 OHM
vrefp_src vrefp_src 0 1.15
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 0.35
rrefn vrefn_src vrefn 50
vmid_src vmid_src 0 0.75
rmid vmid_src vmid 50
vcmx_src vcmx_src 0 0.85
rcmx vcmx_src vcmx 50

* BIAS CURRENT
* A pfet mirror draws 10 uA from vdd into ibias, so it counts in the supply current and stops
* when the pin opens in sleep. Its reference leg runs from the bench's own supply.
xbias_ref bias_gate bias_gate vbench vbench sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
ibias_ref bias_gate 0 10u
xbias_out ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* CLOCKS
* Non-overlapping 50 MHz phases, 9.5 ns high at the 50% points, 0.5 ns gaps, 100 ps edges.
* A deck may narrow the gap from the fall of p1 to the rise of p2 with a later .param clock_gap.
.param clock_gap=0.5n
vp1_src p1_src 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 9.4n 20n)
rp1 p1_src p1 50
vp2_src p2_src 0 pulse(0 {vdd} {9.7n+clock_gap} 0.1n 0.1n 9.4n 20n)
rp2 p2_src p2 50
