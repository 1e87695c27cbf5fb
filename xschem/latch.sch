v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPtail W=12 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
T {Driven by clk with no inverter: off while
clk is high, on as soon as it falls.} 60 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPinp W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPinn W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
T {PMOS lvt pair: Vsg near 0.96 V at a 0.75 V
common mode on 1.71 V. W = 2 because at W = 8
the tail step kicked u2 up by 0.27 V as clk fell,
which held d at +1 after a reset at -0.8.} 260 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPcp W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=an}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=ap}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 160 0 0 {name=MPcn W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 220 190 0 0 {name=l19 lab=an}
C {lab_pin.sym} 220 160 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNcp W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=ap}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=an}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=MNcn W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=an}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 220 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=vss}
T {lvt cross pairs: with standard-Vt devices ap and an
must climb to 0.7 V before regeneration starts, and
the 1 mV decision took 0.87 ns at ss, -40 C.} 260 140 0 0 0.15 0.15 {}
T {The lower input wins: an rises when inp > inn.} 260 300 0 0 0.15 0.15 {}

T {RESET SWITCHES} 440 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MNrxp W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l29 lab=xp}
C {lab_pin.sym} 440 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 480 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MNrxn W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l33 lab=xn}
C {lab_pin.sym} 600 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 640 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNrap W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l37 lab=ap}
C {lab_pin.sym} 760 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 800 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MNran W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l41 lab=an}
C {lab_pin.sym} 920 0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 960 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l44 lab=vss}
T {All four nodes go to vss while clk is high,
so no decision leaves memory in the next.} 440 50 0 0 0.15 0.15 {}

T {SR LATCH} -60 440 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 520 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 520 0 0 {name=l45 lab=an}
C {lab_pin.sym} 40 520 0 0 {name=l46 lab=setb}
C {sky130_stdcells/inv_1.sym} 0 620 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 620 0 0 {name=l47 lab=ap}
C {lab_pin.sym} 40 620 0 0 {name=l48 lab=resetb}
T {Equal loads on ap and an keep the
systematic offset near zero.} -60 650 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 200 520 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 500 0 0 {name=l49 lab=setb}
C {lab_pin.sym} 140 540 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 260 520 0 0 {name=l51 lab=q}
C {sky130_stdcells/nand2_1.sym} 200 620 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 600 0 0 {name=l52 lab=resetb}
C {lab_pin.sym} 140 640 0 0 {name=l53 lab=q}
C {lab_pin.sym} 260 620 0 0 {name=l54 lab=qb}

T {OUTPUT BUFFERS} 440 440 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 500 520 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 520 0 0 {name=l55 lab=q}
C {lab_pin.sym} 540 520 0 0 {name=l56 lab=d}
C {sky130_stdcells/buf_2.sym} 500 620 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 620 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 540 620 0 0 {name=l58 lab=db}

T {PORTS} -60 760 0 0 0.3 0.3 {}
C {ipin.sym} 0 820 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 840 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 860 0 0 {name=p3 lab=clk}
C {opin.sym} 0 880 0 0 {name=p4 lab=d}
C {opin.sym} 0 900 0 0 {name=p5 lab=db}
C {iopin.sym} 0 920 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 940 0 0 {name=p7 lab=vss}
