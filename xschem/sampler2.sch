v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CAPACITORS} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cs2a model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Cs2b model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cd2 model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=bd}
T {62.5 fF units, the same as the eight of Cf2:
Cs2 = 2 units (a2 = 1/4), Cd2 = 1 unit (b2 = 1/8).
With 25 fF units the light Vx2 node crossed at
0.5 V/ns and stopped 300 mV past vcmx.} -40 40 0 0 0.15 0.15 {}
C {capa.sym} 0 160 0 0 {name=Cw1 value=3f}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=top}
C {lab_pin.sym} 0 190 0 0 {name=l8 lab=vss}
C {capa.sym} 80 160 0 0 {name=Cw2 value=3f}
C {lab_pin.sym} 80 130 0 0 {name=l9 lab=bs}
C {lab_pin.sym} 80 190 0 0 {name=l10 lab=vss}
C {capa.sym} 160 160 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 160 130 0 0 {name=l11 lab=bd}
C {lab_pin.sym} 160 190 0 0 {name=l12 lab=vss}
T {estimated wire loads} 20 200 0 0 0.15 0.15 {}

T {SAMPLING SWITCHES FROM U1} 380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNs1p W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=u1}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=s1p}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=bs}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPs1p W=2.5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=u1}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=s1pb}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=bs}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNs1z W=2.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=u1}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=s1zl}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=bs}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPs1z W=5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=u1}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=s1zlb}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=bs}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vdd}
T {Driven by the first integrator's preset and detector, so Cs2 follows u1
through the preset and leaves it just after Cs1 leaves Vx1.
u1 spans 0 to 1.3 V.} 380 40 0 0 0.15 0.15 {}

T {INPUT-SIDE SWITCHES} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNsm W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=vmid}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 1220 30 0 0 {name=l31 lab=bs}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPsm W=2.5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 lab=vmid}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=p1b}
C {lab_pin.sym} 1420 30 0 0 {name=l35 lab=bs}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNdm W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l37 lab=vmid}
C {lab_pin.sym} 1580 0 0 0 {name=l38 lab=p2d}
C {lab_pin.sym} 1620 30 0 0 {name=l39 lab=bd}
C {lab_pin.sym} 1620 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPdm W=2.5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l41 lab=vmid}
C {lab_pin.sym} 1780 0 0 0 {name=l42 lab=p2db}
C {lab_pin.sym} 1820 30 0 0 {name=l43 lab=bd}
C {lab_pin.sym} 1820 0 0 0 {name=l44 lab=vdd}
T {Cd2 samples vmid in p2 and is released after the top plate.} 1180 40 0 0 0.15 0.15 {}

T {DAC SWITCHES} 1980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MNrp W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l45 lab=vrefp}
C {lab_pin.sym} 1980 0 0 0 {name=l46 lab=dp}
C {lab_pin.sym} 2020 30 0 0 {name=l47 lab=bd}
C {lab_pin.sym} 2020 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MPrp W=5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l49 lab=vrefp}
C {lab_pin.sym} 2180 0 0 0 {name=l50 lab=dpb}
C {lab_pin.sym} 2220 30 0 0 {name=l51 lab=bd}
C {lab_pin.sym} 2220 0 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MNrn W=2.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l53 lab=vrefn}
C {lab_pin.sym} 2380 0 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 2420 30 0 0 {name=l55 lab=bd}
C {lab_pin.sym} 2420 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MPrn W=2.5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l57 lab=vrefn}
C {lab_pin.sym} 2580 0 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 2620 30 0 0 {name=l59 lab=bd}
C {lab_pin.sym} 2620 0 0 0 {name=l60 lab=vdd}

T {TOP-PLATE SWITCHES} 2780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MNt W=2.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l61 lab=vcmx}
C {lab_pin.sym} 2780 0 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 2820 30 0 0 {name=l63 lab=top}
C {lab_pin.sym} 2820 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MPt W=5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l65 lab=vcmx}
C {lab_pin.sym} 2980 0 0 0 {name=l66 lab=p2b}
C {lab_pin.sym} 3020 30 0 0 {name=l67 lab=top}
C {lab_pin.sym} 3020 0 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MNsp W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l69 lab=top}
C {lab_pin.sym} 3180 0 0 0 {name=l70 lab=s2p}
C {lab_pin.sym} 3220 30 0 0 {name=l71 lab=vx}
C {lab_pin.sym} 3220 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 0 0 0 {name=MPsp W=2.5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l73 lab=top}
C {lab_pin.sym} 3380 0 0 0 {name=l74 lab=s2pb}
C {lab_pin.sym} 3420 30 0 0 {name=l75 lab=vx}
C {lab_pin.sym} 3420 0 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MNsz W=2.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l77 lab=top}
C {lab_pin.sym} 3580 0 0 0 {name=l78 lab=s2z}
C {lab_pin.sym} 3620 30 0 0 {name=l79 lab=vx}
C {lab_pin.sym} 3620 0 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 0 0 0 {name=MPsz W=5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l81 lab=top}
C {lab_pin.sym} 3780 0 0 0 {name=l82 lab=s2zb}
C {lab_pin.sym} 3820 30 0 0 {name=l83 lab=vx}
C {lab_pin.sym} 3820 0 0 0 {name=l84 lab=vdd}
T {The top plate sits on vcmx in p2 and joins Vx2 in p1 through the same
preset-or-detector pair as the first integrator.} 2780 40 0 0 0.15 0.15 {}

T {SWITCH DRIVERS} -60 260 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 340 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 340 0 0 {name=l85 lab=p1}
C {lab_pin.sym} 40 340 0 0 {name=l86 lab=p1b}
C {sky130_stdcells/inv_1.sym} 200 340 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 340 0 0 {name=l87 lab=p2}
C {lab_pin.sym} 240 340 0 0 {name=l88 lab=p2b}
C {sky130_stdcells/inv_1.sym} 400 340 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 340 0 0 {name=l89 lab=p2b}
C {lab_pin.sym} 440 340 0 0 {name=l90 lab=p2d}
C {sky130_stdcells/inv_1.sym} 600 340 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 340 0 0 {name=l91 lab=p2d}
C {lab_pin.sym} 640 340 0 0 {name=l92 lab=p2db}
C {sky130_stdcells/inv_1.sym} 800 340 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 340 0 0 {name=l93 lab=d}
C {lab_pin.sym} 840 340 0 0 {name=l94 lab=dbar}
C {sky130_stdcells/nand2_1.sym} 1000 340 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 320 0 0 {name=l95 lab=p1}
C {lab_pin.sym} 940 360 0 0 {name=l96 lab=d}
C {lab_pin.sym} 1060 340 0 0 {name=l97 lab=dpb}
C {sky130_stdcells/inv_1.sym} 1200 340 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 340 0 0 {name=l98 lab=dpb}
C {lab_pin.sym} 1240 340 0 0 {name=l99 lab=dp}
C {sky130_stdcells/nand2_1.sym} 1400 340 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 320 0 0 {name=l100 lab=p1}
C {lab_pin.sym} 1340 360 0 0 {name=l101 lab=dbar}
C {lab_pin.sym} 1460 340 0 0 {name=l102 lab=dnb}
C {sky130_stdcells/inv_1.sym} 1600 340 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 340 0 0 {name=l103 lab=dnb}
C {lab_pin.sym} 1640 340 0 0 {name=l104 lab=dn}

C {sky130_stdcells/inv_1.sym} 1800 340 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 340 0 0 {name=l110 lab=s1z}
C {lab_pin.sym} 1840 340 0 0 {name=l111 lab=s1zlb}
C {sky130_stdcells/inv_1.sym} 2000 340 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 340 0 0 {name=l112 lab=s1zlb}
C {lab_pin.sym} 2040 340 0 0 {name=l113 lab=s1zl}
T {Both halves of the u1 switch open one and two gates after the first
integrator's S, at every level of u1. With the detector's own zb on the
PMOS half, Cs2 left u1 early above about 1 V and u1 sped up before Cs1 left.} 1760 380 0 0 0.15 0.15 {}

T {PORTS} -60 460 0 0 0.3 0.3 {}
C {ipin.sym} 0 520 0 0 {name=p1 lab=u1}
C {ipin.sym} 0 540 0 0 {name=p2 lab=vmid}
C {ipin.sym} 0 560 0 0 {name=p3 lab=vrefp}
C {ipin.sym} 0 580 0 0 {name=p4 lab=vrefn}
C {ipin.sym} 0 600 0 0 {name=p5 lab=vcmx}
C {iopin.sym} 0 620 0 0 {name=p6 lab=vx}
C {ipin.sym} 0 640 0 0 {name=p7 lab=d}
C {ipin.sym} 0 660 0 0 {name=p8 lab=p1}
C {ipin.sym} 0 680 0 0 {name=p9 lab=p2}
C {ipin.sym} 0 700 0 0 {name=p10 lab=s1p}
C {ipin.sym} 0 720 0 0 {name=p11 lab=s1pb}
C {ipin.sym} 0 740 0 0 {name=p12 lab=s1z}
C {ipin.sym} 0 780 0 0 {name=p14 lab=s2p}
C {ipin.sym} 0 800 0 0 {name=p15 lab=s2pb}
C {ipin.sym} 0 820 0 0 {name=p16 lab=s2z}
C {ipin.sym} 0 840 0 0 {name=p17 lab=s2zb}
C {iopin.sym} 0 860 0 0 {name=p18 lab=vdd}
C {iopin.sym} 0 880 0 0 {name=p19 lab=vss}
