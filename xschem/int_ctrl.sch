v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PHASE DELAY} -60 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ph}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=ph1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=ph1}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=ph2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 400 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 0 0 0 {name=l5 lab=ph2}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=phd}
T {Three stages set the preset width. The last is the shorter s25: the kit's
extracted delay cells run about 0.6 ns slower at ss -40 C than their schematics,
and the output reaches ground within 0.6 ns of the preset there.
dlygate4sd3_1 is not used: its hvt PMOS bin fails the model check at ss -40 C.} -40 30 0 0 0.15 0.15 {}

T {PRESET AND CHARGE ENABLE} 580 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 600 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 0 0 0 {name=l7 lab=ph}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=phb}
C {sky130_stdcells/inv_1.sym} 800 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 0 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 840 0 0 0 {name=l10 lab=rstb}
C {sky130_stdcells/nor3_2.sym} 1000 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -40 0 0 {name=l11 lab=phb}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=phd}
C {lab_pin.sym} 940 40 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=p}
C {sky130_stdcells/inv_2.sym} 1200 0 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 0 0 0 {name=l15 lab=p}
C {lab_pin.sym} 1240 0 0 0 {name=l16 lab=pb}
C {sky130_stdcells/and4_2.sym} 1400 0 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 -60 0 0 {name=l17 lab=ph}
C {lab_pin.sym} 1340 -20 0 0 {name=l18 lab=phd}
C {lab_pin.sym} 1340 20 0 0 {name=l19 lab=z}
C {lab_pin.sym} 1340 60 0 0 {name=l20 lab=rstb}
C {lab_pin.sym} 1460 0 0 0 {name=l21 lab=e}
C {sky130_stdcells/or2_1.sym} 1600 0 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 -20 0 0 {name=l22 lab=ph}
C {lab_pin.sym} 1540 20 0 0 {name=l23 lab=phd}
C {lab_pin.sym} 1660 0 0 0 {name=l24 lab=zen}
T {p = ph and not phd: the preset at the start of the phase, held off in reset.
e starts the charge at phd and ends it with the phase; the detector stops it
sooner through its own kill path. zen keeps the detector on until phd falls,
so a z that only falls as the detector turns off does so after ph is low.} 560 70 0 0 0.15 0.15 {}

T {PRESET SWITCH} -60 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNpre W=4 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=p}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {About 250 ohm: 300 fF from 1.25 V to
under 1 mV in 0.6 ns, the ff preset less margin} 40 330 0 0 0.15 0.15 {}

T {RESET SWITCHES} 380 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNrx W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vcmx}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vx}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MPrx W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=vcmx}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=rstb}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=vx}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MNru W=4 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=vmid}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=out}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MPru W=8 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 lab=vmid}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=vdd}
T {Reset holds Vx at vcmx and the output at vmid, the zero state.
The output pair settles u1 within one p1 at slow (about 1 ns).
At minimum size it took about 6 ns there, so a reset left u1 off vmid.} 380 340 0 0 0.15 0.15 {}

T {OVERLOAD FLAG} -60 460 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtn_1.sym} 0 560 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 540 0 0 {name=l45 lab=z}
C {lab_pin.sym} -90 560 0 0 {name=l46 lab=ph}
C {lab_pin.sym} -90 580 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 90 540 0 0 {name=l48 lab=done}
C {sky130_stdcells/nor2_1.sym} 300 560 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 540 0 0 {name=l49 lab=done}
C {lab_pin.sym} 240 580 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 360 560 0 0 {name=l51 lab=ovf}
T {done is cleared by the preset and set when z falls inside the phase. A transfer whose
detector never resets after the preset has no falling z, and one that never crosses
falls only when zen drops, after ph. Either leaves done low and raises ovf until the
next preset. ovf is held low in reset.} -40 600 0 0 0.15 0.15 {}

T {PORTS} -60 700 0 0 0.3 0.3 {}
C {ipin.sym} 0 760 0 0 {name=p1 lab=ph}
C {ipin.sym} 0 780 0 0 {name=p2 lab=z}
C {ipin.sym} 0 800 0 0 {name=p3 lab=rst}
C {iopin.sym} 0 820 0 0 {name=p4 lab=out}
C {iopin.sym} 0 840 0 0 {name=p5 lab=vx}
C {ipin.sym} 0 860 0 0 {name=p6 lab=vcmx}
C {ipin.sym} 0 880 0 0 {name=p7 lab=vmid}
C {opin.sym} 0 900 0 0 {name=p8 lab=p}
C {opin.sym} 0 920 0 0 {name=p9 lab=pb}
C {opin.sym} 0 940 0 0 {name=p10 lab=e}
C {opin.sym} 0 960 0 0 {name=p11 lab=zen}
C {opin.sym} 0 980 0 0 {name=p12 lab=ovf}
C {iopin.sym} 0 1000 0 0 {name=p13 lab=vdd}
C {iopin.sym} 0 1020 0 0 {name=p14 lab=vss}
