# Rows of devices with hand-planned order, wired by net (um). Each row's devices hang from
# one ring-top line; the channel below a row holds one metal 3 track for each net that the
# row uses, every pin drops to its track on metal 2, and a net used in several channels
# climbs a metal 2 riser at the array's left edge. NMOS rings share one metal 1 strap on
# their tops, which the VSS riser picks up. Sources the tables name as VSS (NMOS) or every
# PMOS source (each PMOS has its body on its source) are also tied to their ring on metal 1.
# Sourced after wires.tcl.

set rows_pitch 0.8
set rows_risers {}
# nets kept apart from every other: first in each channel and at the left, each with a gap
set quiet_nets {}
set rows_gap 3.2

# a MOS row: items are {name type w l d g s} or {gap um}; dummies have d, g and s on VSS.
# A PMOS whose body (its source) differs from the last one's gets its own well, 2.5 um
# further on. Returns the row's right edge.
proc mos_row {row type_of_row y_top x0 items} {
    global row_pins row_bottom row_right row_type row_top
    set row_top($row) $y_top
    set row_type($row) $type_of_row
    set x $x0
    set last_body ""
    set bottom $y_top
    foreach item $items {
        if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
        lassign $item name type w l d g s
        set half [expr {$l/2.0 + 0.815}]
        if {$type eq "p" && $last_body ne "" && $last_body ne $s} { set x [expr {$x + 2.5}] }
        set last_body $s
        set bare [expr {$type eq "n" ? 0.655 : 0.66}]
        set yc [expr {$y_top - $w/2.0 - $bare}]
        mos $name $type $w $l [expr {$x+$half}] $yc 0 1
        set bottom [expr {min($bottom, [ring_bottom $name])}]
        # a narrow device's gate pad comes within 0.14 um of the strips' via pads: those
        # pads move 0.1 um up along their strips
        if {$w < 0.8} {
            global pin
            foreach side {s d} { lset pin($name,$side) 1 [expr {$yc + 0.1}] }
        }
        if {$d eq "VSS" && $g eq "VSS" && $s eq "VSS"} {
            strip_to_ring $name s top
            strip_to_ring $name d top
            gate_to_ring $name
        } else {
            lappend row_pins($row) [list [px $name d] [py $name d] $d m1]
            lappend row_pins($row) [list [px $name gb] [py $name gb] $g m1]
            if {$type eq "p"} {
                strip_to_ring $name s top
                lappend row_pins($row) [list [px $name s] [py $name s] $s m1]
            } elseif {$s eq "VSS"} {
                strip_to_ring $name s top
            } else {
                lappend row_pins($row) [list [px $name s] [py $name s] $s m1]
            }
        }
        set x [expr {$x + 2*$half + 0.6}]
    }
    set row_bottom($row) $bottom
    set row_right($row) $x
    return $x
}

# a pin of a block that is not a MOS (a resistor head, a capacitor plate), on metal 1 or 2
proc extra_pin {row x y net layer {bottom ""}} {
    global row_pins row_bottom
    lappend row_pins($row) [list $x $y $net $layer]
    if {$bottom ne ""} { set row_bottom($row) [expr {min($row_bottom($row), $bottom)}] }
}

# the channel under a row: one track per net, top track 0.9 um under the lowest ring.
# Returns the channel's lowest edge.
proc channel {row} {
    global row_pins row_bottom rows_pitch track_y net_channels
    global quiet_nets rows_gap
    set nets [lsort -unique [lmap p $row_pins($row) {lindex $p 2}]]
    set y [expr {$row_bottom($row) - 0.9}]
    set quiet [lmap net $quiet_nets {expr {$net in $nets ? $net : [continue]}}]
    set rest [lmap net $nets {expr {$net in $quiet_nets ? [continue] : $net}}]
    foreach net $quiet {
        set track_y($row,$net) $y
        lappend net_channels($net) $row
        set y [expr {$y - $rows_pitch - $rows_gap}]
    }
    foreach net $rest {
        set track_y($row,$net) $y
        lappend net_channels($net) $row
        set y [expr {$y - $rows_pitch}]
    }
    return [expr {$y + $rows_pitch - 0.5}]
}

# draw every stub and track; nets in more than one channel (and VSS) get a riser at the left
proc wire_rows {rows x_left} {
    global row_pins track_y net_channels rows_pitch riser_x row_type row_top
    global quiet_nets rows_gap
    set x [expr {$x_left - 1.0}]
    set all [lsort [array names net_channels]]
    set quiet [lmap net $quiet_nets {expr {$net in $all ? $net : [continue]}}]
    set rest [lmap net $all {expr {$net in $quiet_nets ? [continue] : $net}}]
    foreach net [concat $quiet $rest] {
        if {[llength $net_channels($net)] > 1 || $net eq "VSS"} {
            set riser_x($net) $x
            set x [expr {$x - $rows_pitch - ($net in $quiet ? $rows_gap : 0)}]
        }
    }
    set k [expr {round(($x_left - 1.0 - $x)/$rows_pitch)}]
    if {![info exists riser_x(VSS)]} {
        set riser_x(VSS) [expr {$x_left - 1.0 - $k*$rows_pitch}]
    }
    foreach row $rows {
        array unset reach
        foreach p $row_pins($row) {
            lassign $p x y net layer
            set yt $track_y($row,$net)
            if {$layer eq "m1"} { via1 $x $y } else { via2 $x $y }
            rect metal2 [expr {$x-0.07}] [expr {min($y,$yt)}] [expr {$x+0.07}] [expr {max($y,$yt)}]
            via2 $x $yt
            lappend reach($net) $x
        }
        foreach net [array names reach] {
            set xs $reach($net)
            if {[info exists riser_x($net)]} { lappend xs $riser_x($net) }
            track $track_y($row,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            if {[info exists riser_x($net)]} { via2 $riser_x($net) $track_y($row,$net) }
        }
    }
    # risers
    foreach net [array names riser_x] {
        set ys {}
        if {[info exists net_channels($net)]} {
            foreach row $net_channels($net) { lappend ys $track_y($row,$net) }
        }
        if {$net eq "VSS"} {
            foreach row $rows {
                if {$row_type($row) eq "n"} { lappend ys $row_top($row) }
            }
        }
        set x $riser_x($net)
        rect metal2 [expr {$x-0.07}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.07}] [tcl::mathfunc::max {*}$ys]
    }
    # NMOS rings: a metal 1 strap on each row's ring tops, joined to the VSS riser
    foreach row $rows {
        if {$row_type($row) ne "n"} { continue }
        global row_right
        set y $row_top($row)
        m1bar [expr {$riser_x(VSS)-0.16}] [expr {$y-0.115}] [expr {$row_right($row)-0.6}] [expr {$y+0.115}]
        via1 $riser_x(VSS) $y
    }
}

# a label on a net's first track (a port when asked)
proc name_track {net {port 0}} {
    global net_channels track_y riser_x
    if {[info exists riser_x($net)]} {
        set row [lindex $net_channels($net) 0]
        name_net $net metal3 [expr {$riser_x($net)+0.1}] $track_y($row,$net) $port
    } else {
        global row_pins
        set row [lindex $net_channels($net) 0]
        foreach p $row_pins($row) { if {[lindex $p 2] eq $net} { set x [lindex $p 0]; break } }
        name_net $net metal3 $x $track_y($row,$net) $port
    }
}

# a MIM capacitor (w by l, lower-left of its bottom plate at x, y) as a row's block: the top
# plate reaches a drop 2.2 um above the plates on metal 4 and 3 (capm.11 asks 1.34 um from
# unrelated metal 3), the bottom plate a via 2 beside the top plate. Returns its right edge.
proc mim_cap {row name w l top bottom x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set yt [expr {$y + $l + 2.4}]
    rect metal4 [expr {$x+1.4}] [expr {$y+$l-0.5}] [expr {$x+2.0}] [expr {$yt+0.2}]
    rect metal3 [expr {$x+1.5}] [expr {$yt-0.2}] [expr {$x+2.9}] [expr {$yt+0.2}]
    rect via3 [expr {$x+1.54}] [expr {$yt-0.16}] [expr {$x+1.86}] [expr {$yt+0.16}]
    extra_pin $row [expr {$x+2.7}] $yt $top m2
    extra_pin $row [expr {$x+$w+1.1}] [expr {$y+1.7}] $bottom m2 [expr {$y-0.8}]
    return [expr {$x + $w + 1.86}]
}

# a row of blocks that are not MOS (resistor arrays, capacitors), hung from y
proc block_row {row y} {
    global row_type row_top row_bottom row_pins row_right
    set row_type($row) b
    set row_top($row) $y
    set row_bottom($row) $y
    set row_pins($row) {}
    set row_right($row) 0
}
