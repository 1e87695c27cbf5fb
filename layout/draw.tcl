# GEOMETRY
# Magic's internal unit is 5 nm.
proc unit {value} {
    return [expr {round($value * 200.0)}]
}

proc um {value} {
    return [format %.3fum [expr {[unit $value] / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# Points in the frame of the device being drawn: u along the row, v across it.
proc frame {x y height flip} {
    set ::frame [list $x $y $height $flip]
}

proc at {u v} {
    lassign $::frame x y height flip
    if {$flip} {
        return [list [expr {$x + $u}] [expr {$y + $height - $v}]]
    }
    return [list [expr {$x + $u}] [expr {$y + $v}]]
}

proc local {layer u1 v1 u2 v2} {
    rect $layer {*}[at $u1 $v1] {*}[at $u2 $v2]
}

proc pin {name u1 v1 u2 v2} {
    set ::pin($name) [concat [at $u1 $v1] [at $u2 $v2]]
}

proc centre {name} {
    lassign $::pin($name) x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc edge {name side} {
    lassign $::pin($name) x1 y1 x2 y2
    switch $side {
        left {return [expr {min($x1, $x2)}]}
        right {return [expr {max($x1, $x2)}]}
        bottom {return [expr {min($y1, $y2)}]}
        top {return [expr {max($y1, $y2)}]}
    }
}

# VIAS
# Each via is centred on a point, with pads that meet the enclosure and area rules of both metals.
# The metal2 pads are no wider than the via across a vertical wire and carry the extra overlap along it.
# A via onto a metal1 pin of a cell is enclosed by the pin alone.
proc pad {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc via1 {x y} {
    if {![info exists ::bare($x,$y)]} {pad m1 $x $y 0.16}
    pad m2 $x $y 0.13 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.14 0.185
    pad m3 $x $y 0.165
    pad via2 $x $y 0.14
}

# With flat set the metal3 pad carries its extra overlap only along a horizontal wire.
proc via3 {x y {flat 0}} {
    pad m3 $x $y 0.2 [expr {$flat ? 0.16 : 0.2}]
    pad m4 $x $y 0.2
    pad via3 $x $y 0.16
}

proc via4 {x y} {
    pad m4 $x $y 0.6
    pad m5 $x $y 0.8
    pad via4 $x $y 0.59
}

proc mcon {x y} {
    pad li $x $y 0.085
    pad m1 $x $y 0.16
    pad mcon $x $y 0.085
}

# A stack from metal1 up to the given metal
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {
        via3 $x $y
        pad m3 $x $y 0.25
    }
}

# WIRES
# A metal3 track at height y, reached from each metal1 point by a via1, a metal2 drop and a via2.
# A drop that lands within 0.6 um of another shares its via2 through a short metal2 jog.
proc bus {y args} {
    set xs {}
    foreach {x from} $args {
        via1 $x $from
        wire m2 0.2 $x $from $x $y
        # Fill a short drop at pad width, because a 0.2 um wire between its two pads leaves a notch
        # narrower than the metal2 spacing.
        if {abs($from - $y) < 0.5} {
            rect m2 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $y
        }
        set near ""
        foreach other $xs {
            if {abs($other - $x) < 0.6} {set near $other}
        }
        if {$near eq ""} {
            via2 $x $y
        } else {
            rect m2 [expr {min($x, $near) - 0.14}] [expr {$y - 0.185}] [expr {max($x, $near) + 0.14}] [expr {$y + 0.185}]
        }
        lappend xs $x
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < 0.8} {
        set low [expr {($low + $high) / 2.0 - 0.4}]
        set high [expr {$low + 0.8}]
    }
    wire m3 0.33 $low $y $high $y
}

# A Manhattan path through the points, each segment widened to w and carried w/2 past its ends.
proc wire {layer w args} {
    set half [expr {$w / 2.0}]
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# TRANSISTORS
# Fingers side by side along u, gates joined by a poly bar on the drain side and picked up at one end.
# Sources join on a metal1 bar below the diffusion, drains on one above the gate bar. With flip the
# device is mirrored across its row, so the source bar is on top.
proc mos {name type x y w l nf {flip 0} {pickup left}} {
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.28}]
    set length [expr {0.25 + $nf * $pitch}]
    set diffusion [dict get {nfet ndiff nfetlvt ndiff pfet pdiff pfetlvt pdiff} $type]
    set contact [dict get {nfet ndc nfetlvt ndc pfet pdc pfetlvt pdc} $type]
    frame $x $y $fw $flip
    set ::device($name) [list $type $w $l $nf $x $y $length $fw $flip]

    # DIFFUSION AND GATES
    local $diffusion 0 0 $length $fw
    for {set i 0} {$i < $nf} {incr i} {
        set u [expr {0.265 + $i * $pitch}]
        local poly $u -0.13 [expr {$u + $l}] 0
        local poly $u $fw [expr {$u + $l}] [expr {$fw + 0.13}]
        local $type $u 0 [expr {$u + $l}] $fw
    }
    set first 0.265
    set last [expr {0.265 + ($nf - 1) * $pitch + $l}]
    if {$pickup eq "left"} {
        local poly -0.465 [expr {$fw + 0.13}] $last [expr {$fw + 0.53}]
        set centre -0.3
    } else {
        local poly $first [expr {$fw + 0.13}] [expr {$length + 0.465}] [expr {$fw + 0.53}]
        set centre [expr {$length + 0.3}]
    }
    local pc [expr {$centre - 0.085}] [expr {$fw + 0.25}] [expr {$centre + 0.085}] [expr {$fw + 0.42}]
    local li [expr {$centre - 0.165}] [expr {$fw + 0.25}] [expr {$centre + 0.165}] [expr {$fw + 0.42}]
    local mcon [expr {$centre - 0.085}] [expr {$fw + 0.25}] [expr {$centre + 0.085}] [expr {$fw + 0.42}]
    local m1 [expr {$centre - 0.16}] [expr {$fw + 0.175}] [expr {$centre + 0.16}] [expr {$fw + 0.495}]
    pin $name.g [expr {$centre - 0.16}] [expr {$fw + 0.175}] [expr {$centre + 0.16}] [expr {$fw + 0.495}]

    # SOURCE AND DRAIN STRIPS
    for {set i 0} {$i <= $nf} {incr i} {
        set u [expr {0.04 + $i * $pitch}]
        local $contact $u 0.06 [expr {$u + 0.17}] [expr {$fw - 0.06}]
        local li $u -0.02 [expr {$u + 0.17}] [expr {$fw + 0.02}]
        local mcon $u 0.06 [expr {$u + 0.17}] [expr {$fw - 0.06}]
        if {$i % 2 == 0} {
            local m1 [expr {$u - 0.03}] -0.57 [expr {$u + 0.2}] $fw
        } else {
            local m1 [expr {$u - 0.03}] 0 [expr {$u + 0.2}] [expr {$fw + 0.97}]
        }
        pin $name.strip$i [expr {$u - 0.03}] 0 [expr {$u + 0.2}] $fw
    }
    set lastsource [expr {0.04 + 2 * ($nf / 2) * $pitch + 0.2}]
    local m1 0.01 -0.57 $lastsource -0.25
    pin $name.s 0.01 -0.57 $lastsource -0.25
    set firstdrain [expr {0.04 + $pitch - 0.03}]
    set lastdrain [expr {0.04 + (2 * (($nf - 1) / 2) + 1) * $pitch + 0.2}]
    local m1 $firstdrain [expr {$fw + 0.65}] $lastdrain [expr {$fw + 0.97}]
    pin $name.d $firstdrain [expr {$fw + 0.65}] $lastdrain [expr {$fw + 0.97}]
    pin $name.box -0.5 -0.57 [expr {$length + 0.5}] [expr {$fw + 0.97}]
}

# POLY RESISTOR
# A sky130_fd_pr__res_high_po_0p35 unit lying along x, centred on (x, y): the same shapes as the kit's
# generator draws for l = 3 (a 2.84 um body between two 2.16 um contact heads), each head with its
# local-interconnect-to-metal1 via. The heads' metal1 centres lie 2.5 um either side of x.
proc polyres {x y} {
    rect ppolyres [expr {$x - 1.42}] [expr {$y - 0.175}] [expr {$x + 1.42}] [expr {$y + 0.175}]
    foreach sign {-1 1} {
        set inner [expr {$x + $sign * 1.42}]
        set outer [expr {$x + $sign * 3.58}]
        rect xpolycontact $inner [expr {$y - 0.175}] $outer [expr {$y + 0.175}]
        rect m1 [expr {$x + $sign * 1.445}] [expr {$y - 0.125}] [expr {$x + $sign * 3.55}] [expr {$y + 0.125}]
        rect viali [expr {$x + $sign * 1.505}] [expr {$y - 0.095}] [expr {$x + $sign * 3.49}] [expr {$y + 0.095}]
    }
}

# TAPS
# A substrate or well tap strip, with its contact, local interconnect and metal1 over the whole strip.
proc tap {kind x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 [expr {$y1 + 0.04}] $x2 [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
}

# CAPACITORS
# One 11 um x 11 um MIM unit. The bottom plate is carried 0.76 um further on the lower side, where
# its via2 row to metal2 sits clear of the top plate. The top plate is contacted along a bar down
# its middle: Magic counts metal4 over the bottom plate as wiring even where the top plate lies between.
proc mim {name x y} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.9}] [expr {$x + 11.14}] [expr {$y + 11.14}]
    rect mimcap $x $y [expr {$x + 11}] [expr {$y + 11}]
    rect m4 [expr {$x + 4.8}] [expr {$y + 0.9}] [expr {$x + 6.2}] [expr {$y + 10.1}]
    rect mimcc [expr {$x + 4.9}] [expr {$y + 1}] [expr {$x + 6.1}] [expr {$y + 10}]
    set ::pin($name.top) [list [expr {$x + 4.8}] [expr {$y + 0.9}] [expr {$x + 6.2}] [expr {$y + 10.1}]]
    set ::pin($name.bottom) [list [expr {$x - 0.14}] [expr {$y - 0.9}] [expr {$x + 11.14}] [expr {$y - 0.14}]]
}

# STANDARD CELLS
# Pin shapes come from the kit's LEF, so a pin is reached through an mcon at the centre of its first rectangle.
proc readlef {path} {
    set file [open $path]
    set macro ""
    set pinname ""
    while {[gets $file line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {set macro [lindex $words 1]}
            SIZE {set ::cellsize($macro) [list [lindex $words 1] [lindex $words 3]]}
            PIN {set pinname [lindex $words 1]}
            RECT {
                if {$pinname ne "" && ![info exists ::lefpin($macro.$pinname)]} {
                    set ::lefpin($macro.$pinname) [lrange $words 1 4]
                }
            }
            END {if {[lindex $words 1] eq $pinname} {set pinname ""}}
        }
    }
    close $file
}

proc cell {name kind x y} {
    set master sky130_fd_sc_hd__$kind
    getcell $master child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    set ::cellat($name) [list $master $x $y]
    return [expr {$x + [lindex $::cellsize($master) 0]}]
}

# Contact points on the pins of the cells used, inside their local-interconnect shapes and clear of
# the cells' own metal1.
array set ::pinpoint {
    inv_1.A {0.485 1.195} inv_1.Y {0.885 1.9}
    inv_2.A {0.27 1.2} inv_2.Y {0.69 1.9}
    inv_4.A {0.5 1.2} inv_4.Y {0.73 2.0}
    nand2_1.A {1.1 1.2} nand2_1.B {0.26 1.19} nand2_1.Y {0.7 1.9}
    nand2_2.A {1.39 1.2} nand2_2.B {0.465 1.2} nand2_2.Y {0.68 2.0}
    nor2_1.A {1.12 1.2} nor2_1.B {0.26 1.2} nor2_1.Y {0.26 2.0}
    nor2_2.A {0.45 1.175} nor2_2.B {1.365 1.175} nor2_2.Y {1.54 1.9}
    nor3_2.A {0.85 1.18} nor3_2.B {1.66 1.18} nor3_2.C {2.5075 1.455} nor3_2.Y {2.94 2.0}
    and4_2.A {0.2275 1.4} and4_2.B {1.0675 0.9} and4_2.C {1.57 0.86} and4_2.D {2.03 0.87} and4_2.X {2.9 1.9}
    or2_1.A {1.14 1.0} or2_1.B {0.32 1.0} or2_1.X {1.91 2.15}
    dfrtn_1.CLK_N {0.265 1.3} dfrtn_1.D {1.645 0.77} dfrtn_1.RESET_B {7.19 1.0} dfrtn_1.Q {8.98 1.88}
    clkdlybuf4s50_1.A {0.31 1.18} clkdlybuf4s50_1.X {3.39 2.08}
    clkdlybuf4s25_1.A {0.285 1.2} clkdlybuf4s25_1.X {3.39 2.08}
}

# An instance may move its contact along the pin shape, given in ::pinat(instance.pin).
proc cellpin {name pinname} {
    lassign $::cellat($name) master x y
    regsub {^sky130_fd_sc_hd__} $master {} kind
    if {[info exists ::pinat($name.$pinname)]} {
        lassign $::pinat($name.$pinname) u v
    } else {
        lassign $::pinpoint($kind.$pinname) u v
    }
    return [list [expr {$x + $u}] [expr {$y + $v}]]
}

# An mcon onto a cell pin, with its metal1 pad; returns the point.
proc reach {name pinname} {
    lassign [cellpin $name $pinname] x y
    if {"[lindex $::cellat($name) 0].$pinname" ne "sky130_fd_sc_hd__dfrtn_1.RESET_B"} {
        mcon $x $y
    } else {
        set ::bare($x,$y) 1
    }
    return [list $x $y]
}

# LABELS
proc portlabel {name layer x y index} {
    box values [unit [expr {$x - 0.1}]] [unit [expr {$y - 0.1}]] [unit [expr {$x + 0.1}]] [unit [expr {$y + 0.1}]]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

proc netlabel {name layer x y} {
    box values [unit [expr {$x - 0.1}]] [unit [expr {$y - 0.1}]] [unit [expr {$x + 0.1}]] [unit [expr {$y + 0.1}]]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# INTERDIGITATED PAIR ROW
# One diffusion with one gate net a on the fingers marked a and another, b, on the rest. b fingers join
# on a poly bar under the diffusion, strapped in local interconnect, with the source bar below it. Each
# run of a fingers has its own poly bar on the drain side, contacted over the drain strip between them,
# whose metal1 stops short of the drain bar of b.
proc pairrow {name type x y fw l owners} {
    set nf [llength $owners]
    set pitch [expr {$l + 0.28}]
    set length [expr {0.25 + $nf * $pitch}]
    set diffusion [dict get {nfet ndiff nfetlvt ndiff pfet pdiff pfetlvt pdiff} $type]
    set contact [dict get {nfet ndc nfetlvt ndc pfet pdc pfetlvt pdc} $type]
    frame $x $y $fw 0
    local $diffusion 0 0 $length $fw
    for {set i 0} {$i < $nf} {incr i} {
        set u [expr {0.265 + $i * $pitch}]
        local poly $u $fw [expr {$u + $l}] [expr {$fw + 0.13}]
        if {[lindex $owners $i] eq "b"} {
            local poly $u -0.34 [expr {$u + $l}] 0
        } else {
            local poly $u -0.13 [expr {$u + $l}] 0
        }
        local $type $u 0 [expr {$u + $l}] $fw
    }

    # b gate bar, strapped, with a contact in every fourth gap and a pickup at the left end
    local poly -0.6 -0.74 $length -0.34
    local li -0.6 -0.625 $length -0.455
    for {set i 0} {$i <= $nf} {incr i 4} {
        set u [expr {0.04 + $i * $pitch}]
        local pc $u -0.625 [expr {$u + 0.17}] -0.455
    }
    local pc -0.5 -0.625 -0.33 -0.455
    local mcon -0.5 -0.625 -0.33 -0.455
    local m1 -0.575 -0.7 -0.255 -0.38
    pin $name.b -0.575 -0.7 -0.255 -0.38

    # strips: sources down past the gate bar to the source bar, drains up to the drain bar
    for {set i 0} {$i <= $nf} {incr i} {
        set u [expr {0.04 + $i * $pitch}]
        local $contact $u 0.06 [expr {$u + 0.17}] [expr {$fw - 0.06}]
        local li $u -0.02 [expr {$u + 0.17}] [expr {$fw + 0.02}]
        local mcon $u 0.06 [expr {$u + 0.17}] [expr {$fw - 0.06}]
        set left [expr {$i > 0 ? [lindex $owners [expr {$i - 1}]] : "b"}]
        set right [expr {$i < $nf ? [lindex $owners $i] : "b"}]
        if {$i % 2 == 0} {
            local m1 [expr {$u - 0.03}] -1.47 [expr {$u + 0.2}] $fw
        } elseif {$left eq "a" && $right eq "a"} {
            local m1 [expr {$u - 0.03}] 0 [expr {$u + 0.2}] $fw
            pin $name.a.drain [expr {$u - 0.03}] 0 [expr {$u + 0.2}] $fw
            local poly [expr {$u - 0.055 - $l}] [expr {$fw + 0.13}] [expr {$u + 0.225 + $l}] [expr {$fw + 0.53}]
            local pc $u [expr {$fw + 0.25}] [expr {$u + 0.17}] [expr {$fw + 0.42}]
            local li [expr {$u - 0.08}] [expr {$fw + 0.25}] [expr {$u + 0.25}] [expr {$fw + 0.42}]
            local mcon $u [expr {$fw + 0.25}] [expr {$u + 0.17}] [expr {$fw + 0.42}]
            local m1 [expr {$u - 0.075}] [expr {$fw + 0.175}] [expr {$u + 0.245}] [expr {$fw + 0.495}]
            pin $name.a [expr {$u - 0.075}] [expr {$fw + 0.175}] [expr {$u + 0.245}] [expr {$fw + 0.495}]
        } else {
            local m1 [expr {$u - 0.03}] 0 [expr {$u + 0.2}] [expr {$fw + 0.97}]
        }
    }
    local m1 0.01 -1.47 [expr {$length - 0.01}] -1.15
    pin $name.s 0.01 -1.47 [expr {$length - 0.01}] -1.15
    local m1 [expr {0.04 + $pitch - 0.03}] [expr {$fw + 0.65}] [expr {$length - 0.04 - $pitch + 0.2}] [expr {$fw + 0.97}]
    pin $name.d [expr {0.04 + $pitch - 0.03}] [expr {$fw + 0.65}] [expr {$length - 0.04 - $pitch + 0.2}] [expr {$fw + 0.97}]
    pin $name.box -0.6 -1.47 $length [expr {$fw + 0.97}]
    return $length
}
