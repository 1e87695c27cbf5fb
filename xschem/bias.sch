v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}


T {REFERENCE LEG} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNsw W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sleepb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNd W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {MNsw opens the ibias pin in sleep, so the
bench source stops drawing from vdd. L = 2 on the
diode and every output keeps the 10 uA copies
within about 2% under mismatch.} 180 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNpd W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=sleep}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_stdcells/inv_1.sym} 600 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 0 0 0 {name=l13 lab=sleep}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=sleepb}
T {MNpd holds the gate line at ground in sleep,
so no output leaks a tail current.} 630 50 0 0 0.15 0.15 {}

T {OUTPUTS} -60 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNo1 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=ib_zcd1}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNo2 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l19 lab=ib_zcd2}
C {lab_pin.sym} 180 400 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 220 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNo3 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=ib_isrc1}
C {lab_pin.sym} 380 400 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNo4 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l27 lab=ib_isrc2}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 620 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l30 lab=vss}
T {One 10 uA copy a line. Each block sets its own
tail from it with a pfet mirror.} 0 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPu1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=ib_zcd1}
C {lab_pin.sym} 780 400 0 0 {name=l32 lab=sleepb}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPu2 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=ib_zcd2}
C {lab_pin.sym} 980 400 0 0 {name=l36 lab=sleepb}
C {lab_pin.sym} 1020 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPu3 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=ib_isrc1}
C {lab_pin.sym} 1180 400 0 0 {name=l40 lab=sleepb}
C {lab_pin.sym} 1220 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPu4 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l43 lab=ib_isrc2}
C {lab_pin.sym} 1380 400 0 0 {name=l44 lab=sleepb}
C {lab_pin.sym} 1420 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l46 lab=vdd}
T {Pull-ups lift each block's pfet diode to vdd
in sleep, so its tail is off rather than floating.} 800 450 0 0 0.15 0.15 {}

T {DECOUPLING} -60 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cvcmxa model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l47 lab=vcmx}
C {lab_pin.sym} 0 830 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=Cvcmxb model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l49 lab=vcmx}
C {lab_pin.sym} 200 830 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=Cvmida model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l51 lab=vmid}
C {lab_pin.sym} 400 830 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cvmidb model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l53 lab=vmid}
C {lab_pin.sym} 600 830 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=Cvrefpa model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l55 lab=vrefp}
C {lab_pin.sym} 800 830 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=Cvrefpb model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l57 lab=vrefp}
C {lab_pin.sym} 1000 830 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=Cvrefna model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l59 lab=vrefn}
C {lab_pin.sym} 1200 830 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=Cvrefnb model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l61 lab=vrefn}
C {lab_pin.sym} 1400 830 0 0 {name=l62 lab=vss}
T {2.5 pF on each bench reference. With the 50 ohm source the time constant
is 125 ps, and the largest kick, 180 fC from Cs1's top plate onto vcmx,
settles long before the next crossing.} 200 850 0 0 0.15 0.15 {}

T {PORTS} -60 1080 0 0 0.3 0.3 {}
C {ipin.sym} 0 1260 0 0 {name=p1 lab=ibias}
C {ipin.sym} 0 1280 0 0 {name=p2 lab=sleep}
C {iopin.sym} 0 1300 0 0 {name=p3 lab=ib_zcd1}
C {iopin.sym} 0 1320 0 0 {name=p4 lab=ib_zcd2}
C {iopin.sym} 0 1340 0 0 {name=p5 lab=ib_isrc1}
C {iopin.sym} 0 1360 0 0 {name=p6 lab=ib_isrc2}
C {iopin.sym} 0 1380 0 0 {name=p7 lab=vcmx}
C {iopin.sym} 0 1400 0 0 {name=p8 lab=vmid}
C {iopin.sym} 0 1420 0 0 {name=p9 lab=vrefp}
C {iopin.sym} 0 1440 0 0 {name=p10 lab=vrefn}
C {iopin.sym} 0 1460 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 1480 0 0 {name=p12 lab=vss}
