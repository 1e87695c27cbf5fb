v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAMPLING CAPACITOR} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cs1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
T {Cs1 = 250 fF, half of Cf1, so a1 = 1/2.
Top plate (capm) on the virtual-ground side.} 20 40 0 0 0.15 0.15 {}

T {INPUT SWITCH} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNin W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=p1d}
C {lab_pin.sym} 220 30 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPin W=6 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=p1db}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=vdd}
T {lvt pair: a standard-Vt gate is open
near 0.95 V at ss, 1.71 V.
Under 3 kohm over 0.35 to 1.15 V,
so Cs1 settles in p1 with 12 tau} 180 50 0 0 0.15 0.15 {}

T {TOP-PLATE SWITCH} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNt W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vcmx}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=p1}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=top}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPt W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vcmx}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=p1b}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=top}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=vdd}
T {Driven straight from p1, so it opens
ahead of the input switch.
Its charge is set by vcmx alone.} 580 50 0 0 0.15 0.15 {}

T {DAC SWITCHES} 980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MNrp W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vrefp}
C {lab_pin.sym} 980 0 0 0 {name=l24 lab=dp}
C {lab_pin.sym} 1020 30 0 0 {name=l25 lab=bot}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPrp W=40 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vrefp}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=dpb}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=bot}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNrn W=12 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=vrefn}
C {lab_pin.sym} 1380 0 0 0 {name=l32 lab=dn}
C {lab_pin.sym} 1420 30 0 0 {name=l33 lab=bot}
C {lab_pin.sym} 1420 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPrn W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=vrefn}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=dnb}
C {lab_pin.sym} 1620 30 0 0 {name=l37 lab=bot}
C {lab_pin.sym} 1620 0 0 0 {name=l38 lab=vdd}
T {Cs1 keeps the charge it holds when S opens, and the
source still drives about 18 uA through it then (tt).
About 250 ohm keeps the bottom plate within 5 mV.
vrefp leans on the PMOS, vrefn on the NMOS.} 980 50 0 0 0.15 0.15 {}

T {TRANSFER SWITCHES} 1780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNsp W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 lab=top}
C {lab_pin.sym} 1780 0 0 0 {name=l40 lab=sp}
C {lab_pin.sym} 1820 30 0 0 {name=l41 lab=vx}
C {lab_pin.sym} 1820 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPsp W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l43 lab=top}
C {lab_pin.sym} 1980 0 0 0 {name=l44 lab=spb}
C {lab_pin.sym} 2020 30 0 0 {name=l45 lab=vx}
C {lab_pin.sym} 2020 0 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MNsz W=4 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l47 lab=top}
C {lab_pin.sym} 2180 0 0 0 {name=l48 lab=sz}
C {lab_pin.sym} 2220 30 0 0 {name=l49 lab=vx}
C {lab_pin.sym} 2220 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPsz W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l51 lab=top}
C {lab_pin.sym} 2380 0 0 0 {name=l52 lab=szb}
C {lab_pin.sym} 2420 30 0 0 {name=l53 lab=vx}
C {lab_pin.sym} 2420 0 0 0 {name=l54 lab=vdd}
T {Two gates in parallel: the preset pulse holds Cs1 on Vx1
until the detector is valid, and the detector alone opens it
at the crossing, with no hd gate in the stop path.
Vx1 spans 0.09 to 0.95 V. Cs1's current drops across the
detector's half (MNsz 4, MPsz 2) when S opens, and that drop
grows at low supply and heat, so it is kept wide. The preset
half stays at W = 1: its PMOS turns off first onto Vx1.} 1780 50 0 0 0.15 0.15 {}

T {SWITCH DRIVERS} -60 220 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 300 0 0 {name=l55 lab=p1}
C {lab_pin.sym} 40 300 0 0 {name=l56 lab=p1b}
C {sky130_stdcells/inv_1.sym} 200 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 300 0 0 {name=l57 lab=p1b}
C {lab_pin.sym} 240 300 0 0 {name=l58 lab=p1d}
C {sky130_stdcells/inv_1.sym} 400 300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 300 0 0 {name=l59 lab=p1d}
C {lab_pin.sym} 440 300 0 0 {name=l60 lab=p1db}
T {The input switch opens two inverters
after the top plate: bottom-plate sampling.} 160 340 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 600 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 300 0 0 {name=l61 lab=d}
C {lab_pin.sym} 640 300 0 0 {name=l62 lab=dbar}
C {sky130_stdcells/nand2_1.sym} 800 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 280 0 0 {name=l63 lab=p2}
C {lab_pin.sym} 740 320 0 0 {name=l64 lab=d}
C {lab_pin.sym} 860 300 0 0 {name=l65 lab=dpb}
C {sky130_stdcells/inv_2.sym} 1000 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 300 0 0 {name=l66 lab=dpb}
C {lab_pin.sym} 1040 300 0 0 {name=l67 lab=dp}
C {sky130_stdcells/nand2_1.sym} 1200 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 280 0 0 {name=l68 lab=p2}
C {lab_pin.sym} 1140 320 0 0 {name=l69 lab=dbar}
C {lab_pin.sym} 1260 300 0 0 {name=l70 lab=dnb}
C {sky130_stdcells/inv_2.sym} 1400 300 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 300 0 0 {name=l71 lab=dnb}
C {lab_pin.sym} 1440 300 0 0 {name=l72 lab=dn}
T {d only moves during p1 (after the latch decides), so the
DAC switches never see a glitch inside p2.} 740 340 0 0 0.15 0.15 {}

T {PORTS} -60 420 0 0 0.3 0.3 {}
C {ipin.sym} 0 480 0 0 {name=p1 lab=vin}
C {ipin.sym} 0 500 0 0 {name=p2 lab=vrefp}
C {ipin.sym} 0 520 0 0 {name=p3 lab=vrefn}
C {ipin.sym} 0 540 0 0 {name=p4 lab=vcmx}
C {iopin.sym} 0 560 0 0 {name=p5 lab=vx}
C {ipin.sym} 0 580 0 0 {name=p6 lab=d}
C {ipin.sym} 0 600 0 0 {name=p7 lab=p1}
C {ipin.sym} 0 620 0 0 {name=p8 lab=p2}
C {ipin.sym} 0 640 0 0 {name=p9 lab=sp}
C {ipin.sym} 0 660 0 0 {name=p10 lab=spb}
C {ipin.sym} 0 680 0 0 {name=p11 lab=sz}
C {ipin.sym} 0 700 0 0 {name=p12 lab=szb}
C {iopin.sym} 0 720 0 0 {name=p13 lab=vdd}
C {iopin.sym} 0 740 0 0 {name=p14 lab=vss}
