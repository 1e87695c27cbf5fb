v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {BIAS AND TAIL} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPb W=12 L=1 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPt W=160 L=1 nf=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPs W=24 L=0.25 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=cs}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=eb}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_stdcells/nor2_2.sym} 600 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 -20 0 0 {name=l13 lab=e}
C {lab_pin.sym} 540 20 0 0 {name=l14 lab=p}
C {lab_pin.sym} 660 0 0 0 {name=l15 lab=eb}
T {I_t = 13 x ib = 133 uA, on from the start of the preset
(p) to the end of the charge (e). ib pulled to vdd
in sleep turns both off.} -60 50 0 0 0.15 0.15 {}
T {The tail runs through the preset, so the pair and the NMOS
mirror have settled at the preset level of vx when e releases
pg. The output stays off until then: a source running
against the preset switch held u1 well above ground.} 380 50 0 0 0.15 0.15 {}
T {INPUT PAIR} 780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M4 W=20 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l16 lab=nd}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=vx}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=cs}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M4b W=640 L=0.35 nf=128 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l20 lab=ndb}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=vcmx}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=cs}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=vdd}
T {M4 is the only device of the source on vx, and its gate is
never switched. M4b is 32 times M4, so at vx = vcmx M4
carries I_t/33 whatever the thresholds. W = 20 keeps M4
near weak inversion over the last 100 mV of the approach,
where the current must rise steeply below vcmx.
Bulks on vdd keep the well off cs.} 780 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPf W=4 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l90 lab=nd}
C {lab_pin.sym} 1180 0 0 0 {name=l91 lab=ib}
C {lab_pin.sym} 1220 -30 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l93 lab=vdd}
T {MPf keeps about 5 uA in nd at all times,
so the output never falls below about 20 uA
while e is high, however far past vcmx the
detector trips. Without it a detector offset
of a few mV above vcmx cost the full-scale step
1 to 3 ns at the slow corner.} 1160 -200 0 0 0.15 0.15 {}
T {NMOS MIRROR} 1380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN1 W=4 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l24 lab=nd}
C {lab_pin.sym} 1380 0 0 0 {name=l25 lab=nd}
C {lab_pin.sym} 1420 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 W=8 L=0.3 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 1580 0 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 1620 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1b W=64 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l32 lab=ndb}
C {lab_pin.sym} 1780 0 0 0 {name=l33 lab=ndb}
C {lab_pin.sym} 1820 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l35 lab=vss}
T {Gain 2 at L = 0.3. At minimum length the pair's
mismatch moved the crossing current by a third at slow.
MN1b only sinks M4b's share of the tail.} 1380 50 0 0 0.15 0.15 {}
T {OUTPUT MIRROR} 2180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP1 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l36 lab=p1x}
C {lab_pin.sym} 2180 0 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 2220 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=MP1c W=4 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 2180 200 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 2220 170 0 0 {name=l42 lab=p1x}
C {lab_pin.sym} 2220 200 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M5 W=12 L=0.15 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l44 lab=oc}
C {lab_pin.sym} 2380 0 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 2420 -30 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=M5c W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l48 lab=out}
C {lab_pin.sym} 2380 200 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 2420 170 0 0 {name=l50 lab=oc}
C {lab_pin.sym} 2420 200 0 0 {name=l51 lab=vdd}
T {Gain 1.5, which keeps the slope at the crossing and the
offset down at the fast corner. Each side is a self-cascode: an lvt device with its
gate on pg under a standard-Vt one, so the Vt difference
holds M5 at about 0.3 V of Vsd whatever u1 does, and MP1
sees the same. With M5 alone at L = 0.15 the output
current at the crossing fell 4 to 1 from u1 = 0.25 V to
1.29 V. No bias line is needed, and at the start of a
long step the low pg opens M5c as far as M5.} 2180 270 0 0 0.15 0.15 {}
T {STOP SWITCHES} 2580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPz W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 2580 0 0 0 {name=l53 lab=z}
C {lab_pin.sym} 2620 -30 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MPe W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 30 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 2880 0 0 0 {name=l57 lab=e}
C {lab_pin.sym} 2920 -30 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l59 lab=vdd}
T {z comes straight from the detector buffer,
so the stop path has no hd gate in series.} 2580 50 0 0 0.15 0.15 {}
T {MPe holds the output
off until e rises.} 2880 50 0 0 0.15 0.15 {}
T {PORTS} -60 300 0 0 0.3 0.3 {}
C {opin.sym} 0 360 0 0 {name=p1 lab=out}
C {ipin.sym} 0 380 0 0 {name=p2 lab=vx}
C {ipin.sym} 0 400 0 0 {name=p3 lab=vcmx}
C {ipin.sym} 0 420 0 0 {name=p4 lab=e}
C {ipin.sym} 0 440 0 0 {name=p5 lab=p}
C {ipin.sym} 0 460 0 0 {name=p6 lab=z}
C {iopin.sym} 0 480 0 0 {name=p7 lab=ib}
C {iopin.sym} 0 500 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 520 0 0 {name=p9 lab=vss}
