v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}


T {BIAS AND TAIL} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPb W=2 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPt W=80 L=1 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=tsrc}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {Tail 40 x ib, 400 uA: the detector delay sets
the first integrator's offset and the second's
overshoot into the quantizer. L = 1 keeps the
copy close to ib at every corner.} 180 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPs W=32 L=0.15 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l70 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 420 -30 0 0 {name=l72 lab=tsrc}
C {lab_pin.sym} 420 0 0 0 {name=l73 lab=vdd}
C {sky130_stdcells/inv_1.sym} 600 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 0 0 0 {name=l74 lab=on}
C {lab_pin.sym} 640 0 0 0 {name=l75 lab=enb}
T {MPs opens the tail while on is high. The second
integrator switches it with its phase to save power.
The first keeps it on: a tail switched off and on
kicks Vx1 through the pair, and after a reset the
kicks did not cancel (10 mV on the first step).} 380 50 0 0 0.15 0.15 {}

T {INPUT PAIR} -60 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPi1 W=16 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=outa}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPi2 W=17.2 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l13 lab=outb}
C {lab_pin.sym} 180 400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 370 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l16 lab=tail}
T {lvt pair, so 0.85 V at the gates leaves headroom
for the tail at 1.71 V. Wells on the tail kill
the body effect.
MPi2 (inn) is 17.2 against 16. It adds about
10 mV of early trip to the 25 mV of the trip
reference that each integrator puts on inn.} 180 450 0 0 0.15 0.15 {}

T {POSITIVE-FEEDBACK LOAD} -60 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNd1 W=4 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=outa}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=outa}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNd2 W=4 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l21 lab=outb}
C {lab_pin.sym} 180 800 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 220 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNx1 W=3.4 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l25 lab=outa}
C {lab_pin.sym} 380 800 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 420 830 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNx2 W=3.4 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l29 lab=outb}
C {lab_pin.sym} 580 800 0 0 {name=l30 lab=outa}
C {lab_pin.sym} 620 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPl1 W=2 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l33 lab=outa}
C {lab_pin.sym} 780 800 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 820 770 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPl2 W=2 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 980 800 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 1020 770 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l40 lab=vdd}
T {Cross-coupled pair just below the diode width:
high gain with little hysteresis. The bleed sources
keep the idle side near its threshold, so the stage
recovers fast from the preset.} 600 850 0 0 0.15 0.15 {}

T {DIFFERENTIAL TO SINGLE-ENDED} -60 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNm1 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l41 lab=mir}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=outa}
C {lab_pin.sym} 20 1230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPm1 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l45 lab=mir}
C {lab_pin.sym} 180 1200 0 0 {name=l46 lab=mir}
C {lab_pin.sym} 220 1170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPm2 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l49 lab=cmp}
C {lab_pin.sym} 380 1200 0 0 {name=l50 lab=mir}
C {lab_pin.sym} 420 1170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNm2 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l53 lab=cmp}
C {lab_pin.sym} 580 1200 0 0 {name=l54 lab=outb}
C {lab_pin.sym} 620 1230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l56 lab=vss}
T {Minimum length: at L = 0.3 this stage took
0.65 ns of the detector delay. W = 2 and 4 hold
it near 75 uA a side: at 8 and 16 it drew 590 uA
at balance, half of the modulator's power.} 400 1250 0 0 0.15 0.15 {}

T {OUTPUT BUFFER} -60 1480 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_2.sym} 0 1600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1580 0 0 {name=l57 lab=cmp}
C {lab_pin.sym} -60 1620 0 0 {name=l58 lab=en}
C {lab_pin.sym} 60 1600 0 0 {name=l59 lab=zb}
C {sky130_stdcells/inv_4.sym} 250 1600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 1600 0 0 {name=l60 lab=zb}
C {lab_pin.sym} 290 1600 0 0 {name=l61 lab=z}
T {z high while Vx is below vcmx and en is high.
z drives the kill switch and the S switches
directly, zb the pfet side of the S switches.} 0 1650 0 0 0.15 0.15 {}

T {PORTS} -60 1880 0 0 0.3 0.3 {}
C {ipin.sym} 0 2060 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 2080 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 2100 0 0 {name=p3 lab=en}
C {ipin.sym} 0 2110 0 0 {name=p9 lab=on}
C {iopin.sym} 0 2120 0 0 {name=p4 lab=ib}
C {opin.sym} 0 2140 0 0 {name=p5 lab=z}
C {opin.sym} 0 2160 0 0 {name=p6 lab=zb}
C {iopin.sym} 0 2180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 2200 0 0 {name=p8 lab=vss}
