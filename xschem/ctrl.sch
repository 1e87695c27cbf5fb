v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GATING} -60 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_4.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=en}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=p1e}
C {sky130_stdcells/clkbuf_16.sym} 200 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 0 0 0 {name=l4 lab=p1e}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=p1g}
C {sky130_stdcells/and2_4.sym} 0 120 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=p2}
C {lab_pin.sym} -60 140 0 0 {name=l7 lab=en}
C {lab_pin.sym} 60 120 0 0 {name=l8 lab=p2e}
C {sky130_stdcells/clkbuf_16.sym} 200 120 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 120 0 0 {name=l9 lab=p2e}
C {lab_pin.sym} 240 120 0 0 {name=l10 lab=p2g}
T {Gated by the raw en at the pin, so in sleep only
these two inputs see the clocks. The clock arrives
on A, the input nearest the output.} -60 160 0 0 0.15 0.15 {}
T {about 150 fF of switch
gates and wire each} 260 40 0 0 0.15 0.15 {}

T {SLEEP} 500 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 560 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=sleep}
T {en low holds every flop in reset, so irst
is asserted without a clock.} 500 60 0 0 0.15 0.15 {}

T {EN SYNCHRONISER} -60 280 0 0 0.3 0.3 {}
C {sky130_stdcells/conb_1.sym} 0 400 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 380 0 0 {name=l16 lab=tiehi}
C {lab_pin.sym} 60 420 0 0 {name=l17 lab=tielo}
C {sky130_stdcells/dfrtp_1.sym} 200 400 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 380 0 0 {name=l18 lab=p1e}
C {lab_pin.sym} 110 400 0 0 {name=l19 lab=tiehi}
C {lab_pin.sym} 110 420 0 0 {name=l20 lab=en}
C {lab_pin.sym} 290 380 0 0 {name=l21 lab=sync1}
C {sky130_stdcells/dfrtp_1.sym} 440 400 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 350 380 0 0 {name=l22 lab=p1e}
C {lab_pin.sym} 350 400 0 0 {name=l23 lab=sync1}
C {lab_pin.sym} 350 420 0 0 {name=l24 lab=en}
C {lab_pin.sym} 530 380 0 0 {name=l25 lab=ens}
T {Clocked by the gated p1, so the flops are
still in sleep.} 140 440 0 0 0.15 0.15 {}

T {RESET SEQUENCE} -60 520 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtn_1.sym} 100 640 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 10 620 0 0 {name=l26 lab=p1e}
C {lab_pin.sym} 10 640 0 0 {name=l27 lab=ens}
C {lab_pin.sym} 10 660 0 0 {name=l28 lab=en}
C {lab_pin.sym} 190 620 0 0 {name=l29 lab=seq1}
C {sky130_stdcells/dfrtn_1.sym} 340 640 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 250 620 0 0 {name=l30 lab=p1e}
C {lab_pin.sym} 250 640 0 0 {name=l31 lab=seq1}
C {lab_pin.sym} 250 660 0 0 {name=l32 lab=en}
C {lab_pin.sym} 430 620 0 0 {name=l33 lab=seq2}
C {sky130_stdcells/dfrtn_1.sym} 580 640 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 490 620 0 0 {name=l34 lab=p1e}
C {lab_pin.sym} 490 640 0 0 {name=l35 lab=seq2}
C {lab_pin.sym} 490 660 0 0 {name=l36 lab=en}
C {lab_pin.sym} 670 620 0 0 {name=l37 lab=seq3}
C {sky130_stdcells/dfrtn_1.sym} 820 640 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 730 620 0 0 {name=l38 lab=p1e}
C {lab_pin.sym} 730 640 0 0 {name=l39 lab=seq3}
C {lab_pin.sym} 730 660 0 0 {name=l40 lab=en}
C {lab_pin.sym} 910 620 0 0 {name=l41 lab=seq4}
C {sky130_stdcells/dfrtn_1.sym} 1060 640 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 970 620 0 0 {name=l42 lab=p1e}
C {lab_pin.sym} 970 640 0 0 {name=l43 lab=seq4}
C {lab_pin.sym} 970 660 0 0 {name=l44 lab=en}
C {lab_pin.sym} 1150 620 0 0 {name=l45 lab=seq5}
T {Falling-edge flops: irst is released as p1 ends, so the
first transfer after reset is a whole p2 phase. seq5 rises
at the fifth falling edge after ens, four p1 cycles on.} -60 680 0 0 0.15 0.15 {}

T {OVERLOAD RECOVERY} -60 760 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 0 880 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 860 0 0 {name=l46 lab=ovf1}
C {lab_pin.sym} -60 900 0 0 {name=l47 lab=ovf2}
C {lab_pin.sym} 60 880 0 0 {name=l48 lab=flagb}
C {sky130_stdcells/nor3_1.sym} 240 880 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 180 840 0 0 {name=l49 lab=flagb}
C {lab_pin.sym} 180 880 0 0 {name=l50 lab=hist}
C {lab_pin.sym} 180 920 0 0 {name=l51 lab=ovl}
C {lab_pin.sym} 300 880 0 0 {name=l52 lab=histd}
C {sky130_stdcells/and2b_1.sym} 240 1000 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 180 980 0 0 {name=l53 lab=flagb}
C {lab_pin.sym} 180 1020 0 0 {name=l54 lab=hist}
C {lab_pin.sym} 300 1000 0 0 {name=l55 lab=ovld}
C {sky130_stdcells/dfrtn_1.sym} 480 880 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 390 860 0 0 {name=l56 lab=p1e}
C {lab_pin.sym} 390 880 0 0 {name=l57 lab=histd}
C {lab_pin.sym} 390 900 0 0 {name=l58 lab=en}
C {lab_pin.sym} 570 860 0 0 {name=l59 lab=hist}
C {sky130_stdcells/dfrtn_1.sym} 480 1000 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 390 980 0 0 {name=l60 lab=p1e}
C {lab_pin.sym} 390 1000 0 0 {name=l61 lab=ovld}
C {lab_pin.sym} 390 1020 0 0 {name=l62 lab=en}
C {lab_pin.sym} 570 980 0 0 {name=l63 lab=ovl}
T {ovf1 and ovf2 settle well before the falling edge of p1 that samples them.
A flag at two falling edges in a row sets ovl for one cycle, and the pair is
cleared from the history.} -60 1050 0 0 0.15 0.15 {}

T {RESET DRIVER} 760 760 0 0 0.3 0.3 {}
C {sky130_stdcells/or3b_4.sym} 840 880 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 780 840 0 0 {name=l64 lab=rst}
C {lab_pin.sym} 780 880 0 0 {name=l65 lab=ovl}
C {lab_pin.sym} 780 920 0 0 {name=l66 lab=seq5}
C {lab_pin.sym} 900 880 0 0 {name=l67 lab=irst}
T {irst = rst, ovl or not seq5. The pin acts at once and leaves the
wake-up sequence alone. About 100 fF of reset switches in both integrators} 760 940 0 0 0.15 0.15 {}

T {PORTS} -60 1120 0 0 0.3 0.3 {}
C {ipin.sym} 0 1180 0 0 {name=p1 lab=p1}
C {ipin.sym} 0 1200 0 0 {name=p2 lab=p2}
C {ipin.sym} 0 1220 0 0 {name=p3 lab=en}
C {ipin.sym} 0 1240 0 0 {name=p4 lab=rst}
C {ipin.sym} 0 1260 0 0 {name=p5 lab=ovf1}
C {ipin.sym} 0 1280 0 0 {name=p6 lab=ovf2}
C {opin.sym} 0 1300 0 0 {name=p7 lab=p1g}
C {opin.sym} 0 1320 0 0 {name=p8 lab=p2g}
C {opin.sym} 0 1340 0 0 {name=p9 lab=sleep}
C {opin.sym} 0 1360 0 0 {name=p10 lab=irst}
C {iopin.sym} 0 1380 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 1400 0 0 {name=p12 lab=vss}
