# integrator1: sampler switches, Cs1 and Cf1, detector, charge source and control, drawn net by net

# SIZES
# name {type W L nf}, W in um over all fingers. nf is the drawn finger count, which sets the row height.
array set size {
    MNin   {nfetlvt 2 0.15 1}
    MPin   {pfetlvt 6 0.35 2}
    MNt    {nfetlvt 2 0.15 1}
    MPt    {pfetlvt 4 0.35 2}
    MNrp   {nfetlvt 1 0.15 1}
    MPrp   {pfetlvt 40 0.35 16}
    MNrn   {nfetlvt 12 0.15 4}
    MPrn   {pfetlvt 1 0.35 1}
    MNsp   {nfetlvt 1 0.15 1}
    MPsp   {pfetlvt 1 0.35 1}
    MNsz   {nfetlvt 4 0.15 1}
    MPsz   {pfetlvt 2 0.35 1}
    MNrx   {nfetlvt 2 0.15 1}
    MPrx   {pfetlvt 2 0.35 1}
    MNru   {nfetlvt 4 0.15 2}
    MPru   {pfetlvt 8 0.35 4}
    MNpre  {nfet 4 0.15 2}
    ZMPb   {pfet 2 1 1}
    ZMPt   {pfet 80 1 8}
    ZMPs   {pfet 32 0.15 8}
    ZMPi1  {pfetlvt 16 0.35 4}
    ZMPi2  {pfetlvt 17.2 0.35 4}
    ZMNd1  {nfet 4 0.3 1}
    ZMNd2  {nfet 4 0.3 1}
    ZMNx1  {nfet 3.4 0.3 1}
    ZMNx2  {nfet 3.4 0.3 1}
    ZMPl1  {pfet 2 1 1}
    ZMPl2  {pfet 2 1 1}
    ZMNm1  {nfet 2 0.15 1}
    ZMPm1  {pfet 4 0.15 1}
    ZMPm2  {pfet 4 0.15 1}
    ZMNm2  {nfet 2 0.15 1}
    IMPb   {pfet 12 1 2}
    IMPt   {pfet 160 1 20}
    IMPs   {pfet 24 0.25 4}
    IM4    {pfetlvt 20 0.35 2}
    IM4b   {pfetlvt 640 0.35 64}
    IMPf   {pfet 4 1 1}
    IMN1   {nfet 4 0.3 1}
    IMN2   {nfet 8 0.3 2}
    IMN1b  {nfet 64 0.15 32}
    IMP1   {pfet 8 0.15 2}
    IMP1c  {pfetlvt 4 0.5 1}
    IM5    {pfet 12 0.15 4}
    IM5c   {pfetlvt 6 0.5 2}
    IMPz   {pfet 8 0.15 2}
    IMPe   {pfet 4 0.15 1}
}

source [file join [file dirname [info script]] draw.tcl]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
readlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
cellname rename (UNNAMED) integrator1
snap internal

proc place {name x y {flip 0} {pickup left}} {
    lassign $::size($name) type w l nf
    mos $name $type $x $y $w $l $nf $flip $pickup
}

proc fw {name} {
    lassign $::size($name) type w l nf
    return [expr {double($w) / $nf}]
}

proc len {name} {
    lassign $::size($name) type w l nf
    return [expr {0.25 + $nf * ($l + 0.28)}]
}

# CAPACITOR ARRAY
# Five by three units at a pitch of 12.5 um by 13.3 um: Cf1a, Cs1 and Cf1b in the middle row, twelve
# dummies around them. The pitch keeps every top plate 1.34 um from any other bottom plate.
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        mim unit$column.$row [expr {1.0 + 12.5 * $column}] [expr {1.0 + 13.3 * $row}]
    }
}

# Dummy bottom plates are joined on metal3 and tied to vss; each top plate goes to its own bottom plate.
foreach column {0 1 2 3 4} {
    foreach row {0 2} {
        set x [expr {1.0 + 12.5 * $column}]
        set y [expr {1.0 + 13.3 * $row}]
        if {$column < 4} {rect m3 [expr {$x + 11}] [expr {$y + 5}] [expr {$x + 12.5}] [expr {$y + 6}]}
    }
}
foreach column {0 4} {
    set x [expr {1.0 + 12.5 * $column}]
    rect m3 [expr {$x + 5}] 12.0 [expr {$x + 6}] 13.5
    rect m3 [expr {$x + 5}] 25.3 [expr {$x + 6}] 26.8
}
foreach unit {0.0 1.0 2.0 3.0 4.0 0.1 4.1 0.2 1.2 2.2 3.2 4.2} {
    lassign [split $unit .] column row
    set x [expr {1.0 + 12.5 * $column + 5.25}]
    set y [expr {1.0 + 13.3 * $row}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.72}] [expr {$x + 0.25}] [expr {$y + 1.0}]
    via3 $x [expr {$y - 0.52}]
}

# TRANSFER-SIDE SWITCHES
# Each pair is an NMOS with a PMOS beside it, both with the source bar towards the array. Cs1's
# net groups (vx, top, bot, u1) sit under the array in that order.
set switchtop -2.5
set x 13.0
foreach {unit nmos pmos} {rx MNrx MPrx sz MNsz MPsz sp MNsp MPsp t MNt MPt in MNin MPin rp MNrp MPrp rn MNrn MPrn ru MNru MPru pre MNpre {}} {
    set x [expr {$x + 0.4}]
    place $nmos $x [expr {$switchtop - 0.55 - [fw $nmos]}] 1 left
    set xn $x
    set x [expr {$x + [len $nmos]}]
    if {$pmos ne ""} {
        set gap [expr {$x + 0.5}]
        set x [expr {$x + 1.0}]
        place $pmos $x [expr {$switchtop - 0.55 - [fw $pmos]}] 1 right
        rect nwell [expr {$x - 0.4}] -10.0 [expr {$x + [len $pmos] + 0.6}] [expr {$switchtop + 0.2}]
        set x [expr {$x + [len $pmos]}]

        # source bars joined, drain bars joined through the gap
        rect m1 [edge $nmos.s right] [edge $nmos.s bottom] [edge $pmos.s left] [edge $pmos.s top]
        lassign [centre $nmos.d] nx ny
        lassign [centre $pmos.d] px py
        wire m1 0.3 [expr {[edge $nmos.d right] - 0.15}] $ny $gap $ny $gap $py [expr {[edge $pmos.d left] + 0.15}] $py
        set ::middle($unit) $gap
    }
    set x [expr {$x + 0.4 + 0.6}]
}

# CONTROL GATES
# One row of hd cells under the switches, each gate below the switch or gate it drives. Taps at most
# 15 um apart hold the row's wells and the switches' wells, which join the row's n-well. The reset
# inverter sits by the u1 reset switch, whose PMOS half is the largest load on rstb.
set cellrow -11.5
set x 2.0
foreach {name kind} {
    tap1 tapvpwrvgnd_1 zx3 inv_1 cx4 inv_1 cx1 clkdlybuf4s50_1 cx2 clkdlybuf4s50_1 tap2 tapvpwrvgnd_1
    zx1 nand2_2 zx2 inv_4 cx3 clkdlybuf4s25_1 cx6 nor3_2 tap3 tapvpwrvgnd_1 cx7 inv_2 cx9 or2_1
    tap4 tapvpwrvgnd_1 sx1 inv_1 sx2 inv_1 sx3 inv_1 sx4 inv_1 sx5 nand2_1 tap5 tapvpwrvgnd_1
    sx6 inv_2 sx7 nand2_1 sx8 inv_2 cx5 inv_1 tap6 tapvpwrvgnd_1 cx8 and4_2 cx10 dfrtn_1 tap7 tapvpwrvgnd_1
    cx11 nor2_1 ix1 nor2_2 tap8 tapvpwrvgnd_1
} {
    set x [cell $name $kind $x $cellrow]
}
set rowend $x
rect nwell 1.81 [expr {$cellrow + 1.305}] [expr {$rowend + 0.19}] [expr {$cellrow + 2.91}]
rect m1 0 [expr {$cellrow - 0.24}] $rowend [expr {$cellrow + 0.24}]
rect m1 0 [expr {$cellrow + 2.48}] $rowend [expr {$cellrow + 2.96}]
tap p 12.8 -2.16 [expr {[edge MNpre.box right] + 0.21}] -1.75

# SWITCH NETS
# vx, bot and u1 collect the source bars on metal3 just under the array; top runs on its own line above.
proc sourcebar {device} {
    lassign [centre $device.s] x y
    return [list [expr {[edge $device.s left] + 0.115}] $y]
}
set collector -2.65
foreach {net parts} {vx {MNrx MNsp MNsz} bot {MNin MNrp MNrn} u1 {MNru MNpre}} {
    set xs {}
    foreach part $parts {
        lassign [sourcebar $part] x y
        via1 $x $y
        via2 $x $y
        lappend xs $x
    }
    set ::drops($net) $xs
}
wire m3 0.4 [lindex $drops(vx) 0] $collector 24.35 $collector
wire m3 0.4 [lindex $drops(bot) 0] $collector [lindex $drops(bot) end] $collector
wire m3 0.4 50.25 $collector [lindex $drops(u1) end] $collector

# Cf1 top plates come down the gaps beside Cs1 on metal4, Cs1's top plate down the gap on its left.
wire m4 0.5 19.0 19.8 24.35 19.8 24.35 $collector
wire m4 0.5 44.0 19.8 38.65 19.8 38.65 -2.0
wire m4 0.5 26.15 19.8 31.5 19.8
wire m4 0.5 26.15 19.8 26.15 -1.95
via3 24.35 $collector

# Cs1's top: the source of MNt and the drains of the S switches, which rise from their gaps
set topline -1.95
lassign [sourcebar MNt] x y
via1 $x $y
wire m2 0.2 $x $y $x $topline
via2 $x $topline
set topx [list $x]
foreach unit {sp sz} {
    set x $middle($unit)
    lassign [centre MN[string range $unit 0 1].d] dx dy
    via1 $x [lindex [centre MP[string range $unit 0 1].d] 1]
    wire m2 0.2 $x [lindex [centre MP[string range $unit 0 1].d] 1] $x $topline
    via2 $x $topline
    lappend topx $x
}
wire m3 0.33 [tcl::mathfunc::min {*}$topx] $topline 26.15 $topline
via3 26.15 $topline 1

# Bottom plates: Cs1 straight down under its dummy, Cf1a and Cf1b down the outer gaps
proc tab {column row x} {
    set y [expr {1.0 + 13.3 * $row - 0.52}]
    via2 $x $y
    return $y
}
set y [tab 2 1 31.5]
wire m2 0.3 31.5 $y 31.5 $collector
via2 31.5 $collector
set y [tab 1 1 14.0]
wire m2 0.3 14.0 $y 12.75 $y 12.75 -0.65
via2 12.75 -0.65
set y [tab 3 1 49.0]
wire m2 0.3 49.0 $y 50.25 $y 50.25 $collector
via2 50.25 -0.65
via2 50.25 $collector
wire m3 0.33 12.75 -0.65 50.25 -0.65

# Dummies to vss through one via2 at the corner unit
set y [tab 0 0 2.0]

# GATE NETS
array set pinat {zx1.Y {1.52 2.0} zx2.A {0.3 1.2} zx2.Y {1.57 2.0} cx6.C {2.46 1.455} cx6.Y {3.45 1.18}
    sx3.Y {1.0 1.9} sx8.Y {0.77 1.9} cx3.X {3.47 0.6} ix1.Y {2.03 1.175}}
# Each gate net has a metal3 track across the cell row; nets that stay within a few microns share one.
proc gate {device} {
    return [centre $device.g]
}
proc pins {args} {
    set points {}
    foreach {name pinname} $args {
        lappend points {*}[reach $name $pinname]
    }
    return $points
}
bus -6.85 {*}[gate MPsz] {*}[pins zx1 Y]
bus -6.85 {*}[gate MPt] {*}[pins sx1 Y sx2 A]
bus -7.5 {*}[gate MPin] {*}[pins sx3 Y]
bus -6.85 {*}[gate MNrp] {*}[pins sx6 Y]
bus -6.85 {*}[gate MNrn] {*}[pins sx8 Y]
bus -7.5 {*}[gate MNt] {*}[pins sx1 A]
bus -7.5 {*}[pins cx2 X cx3 A]
bus -7.5 {*}[gate MPrp] {*}[pins sx5 Y sx6 A]
bus -8.15 {*}[gate MNin] {*}[pins sx2 Y sx3 A]
bus -8.15 {*}[pins cx9 X zx1 B]
bus -8.15 {*}[gate MPrn] {*}[pins sx7 Y sx8 A]
bus -8.8 {*}[gate MNrx] {*}[gate MNru] {*}[pins cx5 A cx6 C cx11 B]
bus -9.45 {*}[gate MPrx] {*}[pins cx5 Y cx8 D]
# rstb rises to the free -7.5 track east of MPrp's gate, to avoid running beside sp up to MPru.
lassign [gate MPru] x y
via1 $x $y
wire m2 0.2 $x $y $x -7.5
via2 $x -7.5
wire m3 0.33 [lindex [cellpin cx8 D] 0] -9.45 49.0 -9.45
via2 49.0 -9.45
wire m2 0.2 49.0 -9.45 49.0 -7.5
via2 49.0 -7.5
wire m3 0.33 49.0 -7.5 $x -7.5
bus -10.1 {*}[gate MNsp] {*}[gate MNpre] {*}[pins cx6 Y ix1 B]
lassign [cellpin cx6 Y] ax ay
lassign [pins cx7 A] bx by
wire m1 0.2 $ax $ay $ax -10.85 $bx -10.85 $bx $by
bus -10.75 {*}[gate MNsz] {*}[pins zx2 Y cx8 C cx10 CLK_N]
bus -11.4 {*}[gate MPsp] {*}[pins cx7 Y cx10 RESET_B]
bus -12.05 {*}[pins cx1 A cx4 A cx9 A sx5 A sx7 A cx8 A cx10 D]
bus -12.7 {*}[pins cx3 X cx6 B cx9 B cx8 B]
bus -13.35 {*}[pins cx4 Y cx6 A]
bus -13.35 {*}[pins sx4 Y sx7 B]
bus -13.35 {*}[pins cx8 X ix1 A]

# Neighbouring pins joined on metal1 inside the row
proc link {args} {
    wire m1 0.3 {*}$args
}
lassign [pins cx1 X] ax ay
lassign [pins cx2 A] bx by
link $ax $ay $ax $by $bx $by
lassign [cellpin zx1 Y] ax ay
lassign [pins zx2 A] bx by
wire m1 0.2 $ax $ay $bx $ay $bx $by
lassign [pins cx10 Q] ax ay
lassign [pins cx11 A] bx by
link $ax $ay $ax -10.9 $bx -10.9 $bx $by
lassign [pins sx4 A] ax ay
lassign [pins sx5 B] bx by
link $ax $ay $bx $by
lassign [cellpin zx3 A] ax ay
set ax [expr {$ax - 0.085}]
mcon $ax $ay
wire m1 0.2 $ax $ay $ax [expr {$cellrow + 2.6}]

# CHARGE SOURCE INPUT PAIR
# 66 fingers of 10 um: M4b's 64 on vcmx, M4's two in the middle on vx, all on one tail strip (cs).
set pairbottom -32.6
set owners {}
for {set i 0} {$i < 66} {incr i} {
    lappend owners [expr {$i == 32 || $i == 33 ? "a" : "b"}]
}
lassign $size(IM4b) type w l nf
set m4x [expr {38.65 - 0.04 - 33 * ($l + 0.28) - 0.085}]
set m4length [pairrow IM4 $type $m4x $pairbottom [expr {double($w) / $nf}] $l $owners]
rect nwell [expr {$m4x - 0.9}] -54.3 [expr {$m4x + $m4length + 0.5}] [expr {$pairbottom + 10.0 + 0.4}]

# DETECTOR INPUT PAIR
# MPi1 (vx) and MPi2 (vcmx) as A B B A, each island two fingers round its drain, in a well on the tail.
set islandbottom [expr {$pairbottom + 5.5}]
set x 3.0
foreach {island half pickup} {A1 ZMPi1 left B2 ZMPi2 left B3 ZMPi2 right A4 ZMPi1 right} {
    lassign $size($half) type w l nf
    mos $island $type $x $islandbottom [expr {$w / 2.0}] $l 2 0 $pickup
    set x [expr {$x + 0.25 + 2 * ($l + 0.28) + ($island eq "B2" ? 0.6 : 1.0)}]
}
set pairright [expr {$x - 1.0}]
rect nwell 2.0 [expr {$islandbottom - 1.75}] [expr {$pairright + 1.0}] [expr {$islandbottom + 5.2}]
tap n 3.0 [expr {$islandbottom - 1.55}] $pairright [expr {$islandbottom - 1.1}]

# DETECTOR LOAD AND OUTPUT STAGE
# Source bars on top, joined to the row's vss rail; drains and gates face the pair below.
set bandtop -14.2
proc hang {name x {pickup left}} {
    place $name $x [expr {$::bandtop - 0.55 - [fw $name]}] 1 $pickup
    return [expr {$x + [len $name]}]
}
set x 1.2
foreach {name pickup} {ZMNd1 left ZMNx1 right ZMNx2 left ZMNd2 right ZMNm1 left ZMNm2 right} {
    set x [expr {[hang $name $x $pickup] + 1.2}]
}
set x [expr {$x + 0.6}]
set zcdp $x
foreach {name pickup} {ZMPm1 right ZMPm2 right ZMPl1 right ZMPl2 right ZMPb right} {
    set x [expr {[hang $name $x $pickup] + 1.2}]
}
rect nwell [expr {$zcdp - 0.4}] -20.5 [expr {$x - 0.5}] -13.7

# SOURCE MIRRORS
set x 26.15
set x [expr {[hang IMN1b $x right] + 1.2}]
set x [expr {[hang IMN1 $x right] + 1.0}]
set x [expr {[hang IMN2 $x right] + 1.3}]
set sourcep $x
foreach {name pickup} {IMPf right IMPz right IMPe right IMP1 right IM5 right IMP1c right IM5c right} {
    set x [expr {[hang $name $x $pickup] + 1.1}]
}
rect nwell [expr {$sourcep - 0.4}] -20.5 [expr {$x - 0.4}] -13.2

# TAILS
# Both tails below their pairs, drains up; the detector's enable switch between its tail source and the pair.
proc stand {name x top} {
    place $name $x [expr {$top - 0.95 - [fw $name]}] 0 left
    return [expr {$x + [len $name]}]
}
stand ZMPs 3.0 -29.8
stand ZMPt 2.0 -36.0
rect nwell 1.0 -54.3 13.5 -30.2
stand IMPs [expr {38.65 - 1.2}] -35.0
stand IMPt 26.0 -43.0
stand IMPb 53.0 -45.0

# SUPPLIES
# vdd: the row's rail, a bottom rail under the tails with the wells' taps, a lane on the right edge
# between them, and straps from each group of source bars. vss: the row's rail, the switch band's
# substrate tap, the dummies, and the mirrors' source bars.
rect m1 [expr {$rowend - 0.1}] [expr {$cellrow + 2.48}] 65.2 [expr {$cellrow + 2.96}]
rect m1 1.5 -53.0 65.2 -52.2
tap n 1.5 -53.8 13.0 -53.35
tap n [expr {$m4x}] -53.8 [expr {$m4x + $m4length}] -53.35
rect m1 1.5 -53.5 13.0 -53.0
rect m1 $m4x -53.5 [expr {$m4x + $m4length}] -53.0
rect m1 2.0 -53.0 2.6 -47.2
via1 64.8 -52.6
wire m2 0.4 64.8 -52.6 64.8 [expr {$cellrow + 2.72}]
via1 64.8 [expr {$cellrow + 2.72}]

rect m1 [edge ZMPm1.s left] -14.55 [edge ZMPb.s right] -14.2
tap n 13.3 -13.85 24.9 -13.4
rect m1 13.3 -14.2 24.9 -13.7
rect nwell 12.9 -20.5 25.4 -13.2
via1 15.3 -14.35
wire m2 0.3 15.3 -14.35 15.3 [expr {$cellrow + 2.72}]
via1 15.3 [expr {$cellrow + 2.72}]

rect m1 [edge IMPf.s left] -14.55 [edge IM5.s right] -14.2
tap n [edge IMPf.s left] -13.85 [edge IM5.s right] -13.4
rect m1 [edge IMPf.s left] -14.2 [edge IM5.s right] -13.7
via1 46.35 -14.35
wire m2 0.26 46.35 -14.35 46.35 [expr {$cellrow + 2.72}]
via1 46.35 [expr {$cellrow + 2.72}]

# well taps at the top of the tail wells
set right [expr {$m4x + $m4length}]
rect nwell [expr {$right + 0.3}] [expr {$pairbottom}] [expr {$right + 1.3}] [expr {$pairbottom + 10.4}]
tap n [expr {$right + 0.5}] [expr {$pairbottom - 2.2}] [expr {$right + 0.95}] [expr {$pairbottom + 9.5}]
wire m1 0.3 [expr {$right + 0.7}] -27.0 64.8 -27.0
via1 64.8 -27.0
rect nwell 15.8 [expr {$pairbottom - 2.6}] [expr {$m4x}] [expr {$pairbottom + 10.4}]
tap n 16.2 [expr {$pairbottom - 2.2}] 16.65 [expr {$pairbottom + 9.5}]
rect m1 16.2 -52.2 16.65 [expr {$pairbottom - 2.0}]
tap n 16.2 [expr {$pairbottom - 2.2}] 37.6 [expr {$pairbottom - 1.75}]
tap n 39.7 [expr {$pairbottom - 2.2}] [expr {$right + 0.95}] [expr {$pairbottom - 1.75}]
rect nwell [expr {$right + 0.3}] [expr {$pairbottom - 2.6}] [expr {$right + 1.3}] [expr {$pairbottom}]
tap n 8.0 -31.2 12.5 -30.75
rect m1 12.0 -31.15 13.3 -30.8
rect m1 13.0 -53.0 13.3 -30.8

rect m1 [edge ZMNd1.s left] -14.55 [edge ZMNm2.s right] -14.2
rect m1 [edge IMN1b.s left] -14.55 [edge IMN2.s right] -14.2
foreach x {1.3 6.2 11.0 27.0 33.0 40.0 44.0} {
    rect m1 $x -14.3 [expr {$x + 0.4}] $cellrow
}
set y [tab 0 0 2.0]
wire m2 0.3 2.0 $y 0.9 $y 0.9 $cellrow
via1 0.9 -1.95
via1 0.9 $cellrow
rect m1 0.9 -2.1 12.9 -1.8
lassign [centre MNpre.d] x y
set x [expr {[edge MNpre.box right] - 0.19}]
via1 $x $y
via1 $x -1.95
wire m2 0.3 $x $y $x -1.95
rect m1 [edge MNpre.d right] [edge MNpre.d bottom] [expr {$x + 0.2}] [edge MNpre.d top]

# DETECTOR NETS
# vx: the Cf1 spines are joined under the array. Cf1a's comes down to the detector's trunk, which
# runs below the pair's gates, clear of outa and outb; Cf1b's lands on M4's gate.
set trunk -23.0
via3 24.35 -1.3 1
via3 38.65 -1.3 1
wire m3 0.33 24.35 -1.3 38.65 -1.3
wire m4 0.5 24.35 $collector 24.35 $trunk
via3 24.35 $trunk
wire m4 0.5 38.65 -2.0 38.65 [lindex [centre IM4.a] 1]
lassign [centre IM4.a] x y
stack $x $y 4
bus $trunk {*}[gate A1] {*}[gate A4]
wire m3 0.33 [lindex [gate A4] 0] $trunk 24.35 $trunk

# tail, tail source and enable
rect m1 [edge A1.s left] -28.3 [edge A4.s right] [edge A1.s top]
rect m1 [edge ZMPs.d left] [edge ZMPs.d top] [edge ZMPs.d right] -28.3
rect m1 [edge ZMPs.s left] [edge ZMPt.d top] [edge ZMPs.s right] [edge ZMPs.s bottom]
rect m1 [edge B2.d left] [edge B2.d bottom] [edge B3.d right] [edge B2.d top]
bus -14.0 {*}[pins zx3 Y] 0.3 -14.0
lassign [gate ZMPs] x y
wire m2 0.3 0.3 -14.0 0.3 $y $x $y
via1 $x $y

# outa, outb, mir, cmp, ib
# outa stays on metal1 and outb on metal2 between the loads and the pair, so neither needs a via2.
proc line {layer y args} {
    set xs {}
    foreach {x from} $args {
        if {$layer eq "m2"} {via1 $x $from}
        wire $layer 0.2 $x $from $x $y
        lappend xs $x
    }
    wire $layer 0.26 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}
line m1 -20.35 {*}[centre A1.d] {*}[centre A4.d] {*}[centre ZMNd1.d] {*}[gate ZMNd1] {*}[centre ZMNx1.d] \
    {*}[gate ZMNx2] {*}[gate ZMNm1] {*}[centre ZMPl1.d]
line m2 -21.0 {*}[centre B2.d] {*}[centre B3.d] {*}[centre ZMNd2.d] {*}[gate ZMNd2] {*}[centre ZMNx2.d] \
    {*}[gate ZMNx1] {*}[gate ZMNm2] {*}[centre ZMPl2.d]
# ib runs between cmp and mir, so the two never couple across their opposite swings.
bus -16.6 {*}[centre ZMNm1.d] {*}[centre ZMPm1.d] {*}[gate ZMPm1] {*}[gate ZMPm2]
bus -15.3 {*}[centre ZMNm2.d] {*}[centre ZMPm2.d] {*}[pins zx1 A]
bus -15.95 {*}[gate ZMPl1] {*}[gate ZMPl2] {*}[gate ZMPb] {*}[centre ZMPb.d]
wire m3 0.33 -0.3 -15.95 [lindex [gate ZMPl1] 0] -15.95
via2 -0.3 -15.95
lassign [gate ZMPt] x y
wire m2 0.3 -0.3 -15.95 -0.3 $y $x $y
via1 $x $y

# vcmx: the top-plate and reset switches, MPi2 and M4b
proc gapdrain {unit} {
    lassign [centre MN$unit.d] nx ny
    lassign [centre MP$unit.d] px py
    return [list $::middle($unit) [expr {($ny + $py) / 2.0}]]
}
set vcmxline -4.0
bus $vcmxline {*}[gapdrain rx] {*}[gapdrain t]
via3 14.58 $vcmxline
wire m4 0.5 14.58 $vcmxline 14.58 -33.14 [lindex [centre IM4.b] 0] -33.14
lassign [centre IM4.b] x y
stack $x $y 4

# TRIP REFERENCE
# Four poly units in series from vcmx down to vmid, in the free area left of the switch row. MPi2 takes the
# tap one unit down (vtrip) on a metal4 drop; vmid comes from the u1 reset switch on metal5, above the
# metal4 spines.
foreach y {-4.0 -4.83 -5.66 -6.49} {
    polyres 6.5 $y
}
rect m1 3.14 -4.0 3.46 -4.83
rect m1 8.84 -4.83 9.16 -5.66
rect m1 4.44 -5.66 4.76 -6.49
via1 9.7 -4.0
via2 9.7 -4.0
wire m3 0.33 9.7 -4.0 14.58 -4.0
stack 3.3 -4.4 4
wire m4 0.3 3.3 -4.4 3.3 -24.0
via3 3.3 -24.0
bus -24.0 {*}[gate B2] {*}[gate B3]
wire m3 0.33 3.3 -24.0 [lindex [gate B2] 0] -24.0
lassign [gapdrain ru] x y
set x [expr {$x + 0.6}]
wire m5 1.6 9.7 -6.49 $x -6.49 $x $y
foreach {px py} [list 9.7 -6.49 $x $y] {
    stack $px $py 4
    via4 $px $py
}

# CHARGE SOURCE NETS
# cs and the tail are short metal1 joins straight down the middle of the row.
rect m1 [expr {[edge IMPs.d left] + 0.05}] [edge IMPs.d top] [expr {[edge IMPs.d right] - 0.05}] [edge IM4.s bottom]
rect m1 [expr {[edge IMPs.s left] + 0.05}] [edge IMPt.d top] [expr {[edge IMPs.s right] - 0.05}] [edge IMPs.s bottom]

# ndb: M4b's drain bar up to MN1b, whose gate joins its drain
foreach x {28.0 32.0 35.5} {
    via1 $x [lindex [centre IM4.d] 1]
    via1 $x [lindex [centre IMN1b.d] 1]
    wire m2 0.3 $x [lindex [centre IM4.d] 1] $x [lindex [centre IMN1b.d] 1]
}
wire m1 0.3 {*}[gate IMN1b] [expr {[edge IMN1b.d right] - 0.15}] [lindex [gate IMN1b] 1] \
    [expr {[edge IMN1b.d right] - 0.15}] [lindex [centre IMN1b.d] 1]

# nd: M4's drain strip, out past the source strip beside it, up to the mirror and the bleed source
lassign [centre IM4.a.drain] x y
set y [expr {[edge IM4.a.drain top] - 1.0}]
via1 $x $y
wire m2 0.26 $x $y 39.4 $y 39.4 -20.8
via2 39.4 -20.8
bus -20.8 39.4 -20.8 {*}[centre IMN1.d] {*}[gate IMN1] {*}[gate IMN2] {*}[centre IMPf.d]

# pg, p1x, oc
bus -20.15 {*}[centre IMN2.d] {*}[centre IMPz.d] {*}[centre IMPe.d] {*}[gate IMP1] {*}[gate IM5] \
    {*}[centre IMP1c.d] {*}[gate IMP1c] {*}[gate IM5c]
bus -20.8 {*}[centre IMP1.d] {*}[sourcebar IMP1c]
lassign [centre IM5c.s] x y
bus -21.45 {*}[centre IM5.d] [expr {[edge IM5c.s right] - 0.2}] $y

# eb from the row's nor2 down the right edge to the enable switch
lassign [pins ix1 Y] x y
via1 $x $y
wire m2 0.26 $x $y $x -8.8
via2 $x -8.8
wire m3 0.33 $x -8.8 64.2 -8.8
via2 64.2 -8.8
lassign [gate IMPs] gx gy
wire m2 0.3 64.2 -8.8 64.2 $gy
via2 64.2 $gy
wire m3 0.33 64.2 $gy $gx $gy
via2 $gx $gy
via1 $gx $gy

# out: M5c's drain to u1, up the lane inside eb
lassign [centre IM5c.d] x y
via1 $x $y
wire m2 0.3 $x $y $x -22.1 63.0 -22.1 63.0 $collector
via2 63.0 $collector
wire m3 0.4 [lindex $drops(u1) end] $collector 63.0 $collector

# ib: the bias diode, the tail and the bleed source
lassign [gate IMPb] ax ay
lassign [centre IMPb.d] bx by
rect m1 [expr {$ax - 0.16}] [expr {$ay - 0.15}] [expr {$bx + 0.115}] [expr {$ay + 0.15}]
bus -44.4 {*}[gate IMPt] {*}[gate IMPb]
lassign [gate IMPf] x y
via1 $x $y
wire m2 0.26 $x $y $x -44.4
via2 $x -44.4

# sz to the kill switch, e to the enable gate of the preset
lassign [gate IMPz] x y
wire m3 0.33 [lindex [cellpin cx10 CLK_N] 0] -10.75 $x -10.75
via2 $x -10.75
wire m2 0.26 $x -10.75 $x $y
via1 $x $y
lassign [gate IMPe] x y
via2 $x -13.35
wire m2 0.26 $x -13.35 $x $y
via1 $x $y

# PORTS
# In the order of the subcircuit, each on a metal shape of its net; vx and e are labelled for probes.
# A track's label sits on the via2 of one of its drops.
proc track {name y {pinname ""}} {
    if {$pinname eq ""} {
        return [list [lindex [gate $name] 0] $y]
    }
    return [list [lindex [cellpin $name $pinname] 0] $y]
}
reach cx11 Y
set index 0
foreach {name layer point} [list \
    vin m1 [gapdrain in] vrefp m1 [gapdrain rp] vrefn m1 [gapdrain rn] vcmx m3 [list 20.0 $vcmxline] \
    vmid m1 [gapdrain ru] d m1 [cellpin sx4 A] p1 m3 [track MNt -7.5] p2 m3 [track cx1 -12.05 A] \
    rst m3 [track MNrx -8.8] ib_zcd m3 {2.0 -15.95} ib_isrc m3 {30.0 -44.4} u1 m3 [list 60.0 $collector] \
    sp m3 [track MNsp -10.1] spb m3 [track MPsp -11.4] sz m3 [track MNsz -10.75] szb m3 [track MPsz -6.85] \
    ovf m1 [cellpin cx11 Y] \
    vdd m1 [list 62.0 [expr {$cellrow + 2.72}]] vss m1 [list 1.0 $cellrow]] {
    portlabel $name $layer {*}$point [incr index]
}
netlabel vx m3 20.0 $trunk
netlabel vtrip m4 3.3 -15.0
netlabel e m3 50.0 -13.35

select top cell
file mkdir build/layout
gds write build/layout/integrator1.gds
