v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {BIAS AND TAIL} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPb W=16 L=1 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPt W=128 L=1 nf=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPs W=24 L=0.25 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=cs}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=eb}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_stdcells/inv_2.sym} 600 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 0 0 0 {name=l13 lab=e}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=eb}
T {I_t = 8 x ib = 80 uA. Long fingers keep the copy
close to ib. ib pulled to vdd in sleep turns
both off.} -60 50 0 0 0.15 0.15 {}
T {MPs opens the tail while e is low.
L = 0.25 because at L = 0.15 its leakage at ff, 85 C,
multiplied by the mirrors, drew 3 uA between transfers.} 380 50 0 0 0.15 0.15 {}

T {INPUT PAIR} 780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M4 W=5 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=nd}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=vx}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=cs}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M4b W=285 L=0.35 nf=57 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=ndb}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vcmx}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=cs}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vdd}
T {M4 is the only device on vx, and its gate is never switched:
a switched gate would pump charge onto the virtual ground.
Far below the crossing M4 takes the whole tail. M4b is 57 fingers
of M4, so at vx = vcmx M4 carries I_t/58 whatever the thresholds.
W = 5 keeps M4 at 13 fF or less on vx (in triode, fast corner).
Bulks on vdd keep the well off cs, so cs charges fast.} 780 50 0 0 0.15 0.15 {}

T {NMOS MIRROR} 1380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN1 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 lab=nd}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=nd}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 W=14 L=0.15 nf=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=nd}
C {lab_pin.sym} 1620 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1b W=114 L=0.15 nf=57 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l31 lab=ndb}
C {lab_pin.sym} 1780 0 0 0 {name=l32 lab=ndb}
C {lab_pin.sym} 1820 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=Ckn model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l35 lab=nd}
C {lab_pin.sym} 2000 30 0 0 {name=l36 lab=e}
T {Gain 7, all the mirror gain on the NMOS side,
where the nodes are small. M5 carries about 10 uA
at the crossing and 560 uA far below it.} 1380 50 0 0 0.15 0.15 {}
T {MN1b loads M4b as MN1 loads M4, so both pair
drains sit at one voltage at the crossing.
With M4b on vss, DIBL moved the split to 1/33.} 1760 50 0 0 0.15 0.15 {}
T {About 9 fF from e lifts nd towards MN1's
threshold as e rises. Without it a small step
waits for M4 to charge nd from ground.} 1960 -110 0 0 0.15 0.15 {}

T {OUTPUT MIRROR} 2180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP1 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 2180 0 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 2220 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M5 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l41 lab=out}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 2420 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vdd}
T {Gain 1 at minimum length, so pg follows nd.
At L = 0.55 the mirror lagged M4 by about 1 ns
and the current at the crossing was several
times its static value.} 2180 50 0 0 0.15 0.15 {}

T {STOP SWITCHES} 2580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPz W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 2580 0 0 0 {name=l46 lab=z}
C {lab_pin.sym} 2620 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MPe W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 30 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 2880 0 0 0 {name=l50 lab=e}
C {lab_pin.sym} 2920 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l52 lab=vdd}
T {z comes straight from the detector buffer,
so the stop path has no hd gate in series.
MPz lifts pg to within 0.1 V of vdd in about
0.4 ns at tt.} 2580 50 0 0 0.15 0.15 {}
T {MPe holds M5 off
while e is low.} 2880 50 0 0 0.15 0.15 {}

T {PORTS} -60 300 0 0 0.3 0.3 {}
C {opin.sym} 0 360 0 0 {name=p1 lab=out}
C {ipin.sym} 0 380 0 0 {name=p2 lab=vx}
C {ipin.sym} 0 400 0 0 {name=p3 lab=vcmx}
C {ipin.sym} 0 420 0 0 {name=p4 lab=e}
C {ipin.sym} 0 440 0 0 {name=p5 lab=z}
C {iopin.sym} 0 460 0 0 {name=p6 lab=ib}
C {iopin.sym} 0 480 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 500 0 0 {name=p8 lab=vss}
