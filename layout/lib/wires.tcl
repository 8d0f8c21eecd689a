# Wire, via and device procedures that the drawn blocks' scripts source (um)

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias with their metal patches
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.2}] [expr {$x+0.17}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# wires: a metal2 stub from a pin down or up to a metal3 track, and the track
proc stub {x ypin ytrack} {
    via1 $x $ypin
    rect metal2 [expr {$x-0.07}] [expr {min($ypin,$ytrack)}] [expr {$x+0.07}] [expr {max($ypin,$ytrack)}]
    via2 $x $ytrack
}
proc track {y x1 x2} {
    rect metal3 [expr {min($x1,$x2)-0.17}] [expr {$y-0.2}] [expr {max($x1,$x2)+0.17}] [expr {$y+0.2}]
}
proc m1bar {x1 y1 x2 y2} {
    rect metal1 [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
}

proc name_net {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make }
}

# One MOS with its own guard ring, its diffusion centred at (x, y); its pins go to the
# array pin. Pin offsets follow the generator: a side without a gate contact is 0.655 um
# (NMOS) or 0.66 um (PMOS) from the diffusion to the ring's centre line. Rings carry
# metal 1 on their top and bottom sides only, because side metal breaks the width and
# spacing rules where two rings meet.
proc mos {name type w l x y {topc 1} {botc 1}} {
    set half_x [expr {$l/2.0 + 0.815}]
    if {$type eq "n"} {
        set margin 0.965
        set bare 0.655
        set gate_y [expr {$w/2.0 + 0.275}]
        set cell sky130::sky130_fd_pr__nfet_g5v0d10v5
    } else {
        set margin 1.01
        set bare 0.66
        set gate_y [expr {$w/2.0 + 0.32}]
        set cell sky130::sky130_fd_pr__pfet_g5v0d10v5
    }
    set top [expr {$y + $w/2.0 + ($topc ? $margin : $bare)}]
    set bottom [expr {$y - $w/2.0 - ($botc ? $margin : $bare)}]
    box [um [expr {$x-$half_x}]] [um $bottom] [um [expr {$x-$half_x}]] [um $bottom]
    magic::gencell $cell $name w $w l $l nf 1 guard 1 viagb 100 viagt 100 topc $topc botc $botc
    global pin
    set strip [expr {$l/2.0 + 0.145}]
    set pin($name,s) [list [expr {$x-$strip}] $y]
    set pin($name,d) [list [expr {$x+$strip}] $y]
    set pin($name,gt) [list $x [expr {$y+$gate_y}]]
    set pin($name,gb) [list $x [expr {$y-$gate_y}]]
    set pin($name,ring) [list [expr {$x-$half_x}] $bottom [expr {$x+$half_x}] $top]
}
proc ring_top {name} { global pin; return [lindex $pin($name,ring) 3] }
proc ring_bottom {name} { global pin; return [lindex $pin($name,ring) 1] }
proc px {name which} { global pin; return [lindex $pin($name,$which) 0] }
proc py {name which} { global pin; return [lindex $pin($name,$which) 1] }

# a pin stubbed to a track at height y
proc to_track {name which y} { stub [px $name $which] [py $name $which] $y }

# source or drain strip run on metal 1 to the ring's top or bottom side (that side of the
# device has no gate contact)
proc strip_to_ring {name which side} {
    global pin
    lassign $pin($name,ring) x1 y1 x2 y2
    set x [px $name $which]
    if {$side eq "top"} { m1bar [expr {$x-0.115}] [py $name $which] [expr {$x+0.115}] $y2 } \
    else { m1bar [expr {$x-0.115}] $y1 [expr {$x+0.115}] [py $name $which] }
}
proc gate_to_ring {name} {
    global pin
    lassign $pin($name,ring) x1 y1 x2 y2
    set x [px $name gb]
    m1bar [expr {$x-0.12}] [expr {$y1-0.1}] [expr {$x+0.12}] [py $name gb]
}
