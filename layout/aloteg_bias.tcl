# aloteg_bias: the beta-multiplier reference, its start-up, the store detector and EN,
# placed from the kit's device generators and wired by net (um). The long resistors are
# chains of equal high-resistance poly bars; every L 20 device of the schematic is drawn as
# units of 12.5/20, interleaved where a ratio sets the threshold.

load aloteg_bias -force
snap internal

source layout/lib/wires.tcl
source layout/lib/rows.tcl

# ---------------------------------------------------------------- resistor chains
# A bar of res_high_po_0p35 of length L is 994.94 L + 963.5 ohm at tt (ends included), so
# each chain's bar count and length give the schematic's resistor within 0.02%, and the
# bars' summed length stays within 0.5% of the schematic's (LVS compares it within 1%):
#   RD  370 bars of 203.09 (75.12 Mohm)   RH  98 bars of 203.09 (19.90 Mohm)
#   RB   24 bars of 194.91 (4.677 Mohm)
# RD and RH run as one chain, a -> RD -> h -> RH -> b, split over two arrays side by side;
# every array holds an even number of a chain's bars, so the chains' free ends are all at
# the bottom. Two dummy bars stand at each end of every array, tied to its ring (VSS).
proc res_array {row name l nx xc yc} {
    global bar
    set half [expr {$l/2.0}]
    box [um [expr {$xc-(($nx-1)*0.415+0.74)}]] [um [expr {$yc-($half+2.645)}]] \
        [um [expr {$xc-(($nx-1)*0.415+0.74)}]] [um [expr {$yc-($half+2.645)}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx guard 1 \
        viagb 100 viagt 100
    set bar($name,xc) $xc
    set bar($name,yc) $yc
    set bar($name,nx) $nx
    set bar($name,half) $half
    set ring_top [expr {$yc+$half+2.645}]
    set ring_bottom [expr {$yc-$half-2.645}]
    foreach a [list 0 1 [expr {$nx-2}] [expr {$nx-1}]] {
        set x [bar_x $name $a]
        m1bar [expr {$x-0.125}] [expr {$yc+$half-0.055}] [expr {$x+0.125}] $ring_top
        m1bar [expr {$x-0.125}] $ring_bottom [expr {$x+0.125}] [expr {$yc-$half+0.055}]
    }
    global row_bottom row_right
    set row_bottom($row) [expr {min($row_bottom($row), $ring_bottom-0.115)}]
    set row_right($row) [expr {max($row_right($row), $xc+($nx-1)*0.415+0.74)}]
    # the ring to VSS through the first dummy's lower pad
    extra_pin $row [bar_x $name 0] [expr {$yc-$half-1.0}] VSS m1
}
proc bar_x {name a} {
    global bar
    return [expr {$bar($name,xc) + ($a - ($bar($name,nx)-1)/2.0)*0.83}]
}
# join bars a and a + 1 at the top or the bottom
proc bar_join {name a side} {
    global bar
    set x1 [expr {[bar_x $name $a]-0.125}]
    set x2 [expr {[bar_x $name [expr {$a+1}]]+0.125}]
    set yc $bar($name,yc)
    set half $bar($name,half)
    if {$side eq "top"} {
        m1bar $x1 [expr {$yc+$half-0.055}] $x2 [expr {$yc+$half+2.05}]
    } else {
        m1bar $x1 [expr {$yc-$half-2.05}] $x2 [expr {$yc-$half+0.055}]
    }
}
# chain bars first .. last (array indices) in series, the first pair joined at the top
proc bar_chain {name first last} {
    for {set a $first} {$a < $last} {incr a} {
        if {($a - $first) % 2 == 0} { bar_join $name $a top } else { bar_join $name $a bottom }
    }
}
proc bar_pin {row name a net} {
    global bar
    extra_pin $row [bar_x $name $a] [expr {$bar($name,yc)-$bar($name,half)-1.0}] $net m1
}

# The detector's nets keep 3.2 um from every other track and riser, and from each other: with et's track beside
# enb's (7.8 fF), EN's edge reached back into et and the detector chattered at its trip,
# 50 mV early on a falling store
set quiet_nets {et a h b}

set x0 0.0
set y 0.0
set l_rd 203.09
set l_rb 194.91

# A: RD's first 234 bars (chain 0 to 233); RD's other 136 and RH's 98 (chain 234 to 467)
# with h at the joint of 369 and 370; RB's 24 bars
block_row A $y
set nx1 238
set xc1 [expr {$x0 + ($nx1-1)*0.415 + 0.74}]
set yc1 [expr {$y - $l_rd/2.0 - 2.645}]
res_array A xra $l_rd $nx1 $xc1 $yc1
bar_chain xra 2 235
bar_pin A xra 2 a
bar_pin A xra 235 rdm
set xc2 [expr {$xc1 + 2*(($nx1-1)*0.415 + 0.74) + 3.0}]
res_array A xrc $l_rd $nx1 $xc2 $yc1
bar_chain xrc 2 235
bar_pin A xrc 2 rdm
bar_pin A xrc 235 b
# chain k sits at array index k - 232; 369 and 370 at 137 and 138
extra_pin A [expr {([bar_x xrc 137]+[bar_x xrc 138])/2.0}] [expr {$yc1-$l_rd/2.0-1.0}] h m1
set nx3 28
set xc3 [expr {$xc2 + ($nx1-1)*0.415 + 0.74 + 3.0 + ($nx3-1)*0.415 + 0.74}]
set yc3 [expr {$y - $l_rb/2.0 - 2.645}]
res_array A xrb $l_rb $nx3 $xc3 $yc3
bar_chain xrb 2 25
# RB: chain 0's lower end on the ring (VSS), chain 23's lower end is rs
set xv [bar_x xrb 2]
m1bar [expr {$xv-0.125}] [expr {$yc3-$l_rb/2.0-2.645}] [expr {$xv+0.125}] [expr {$yc3-$l_rb/2.0+0.055}]
bar_pin A xrb 25 rs
set y [expr {[channel A] - 1.5}]

# ---------------------------------------------------------------- capacitors
# CSU (VSTORE to su) and CET (et to VSS), 10 x 10; CBG (bg to VSS), 5 x 5
block_row C $y
set x [expr {$x0 + 10.0}]
set x [expr {[mim_cap C xcsu 10 10 VSTORE su $x [expr {$y-14.8}]] + 4.0}]
set x [expr {[mim_cap C xcet 10 10 et VSS $x [expr {$y-14.8}]] + 4.0}]
set x [expr {[mim_cap C xcbg 5 5 bg VSS $x [expr {$y-9.8}]] + 4.0}]
set y [expr {[channel C] - 1.5}]

# ---------------------------------------------------------------- PMOS rows, one well on the store
# P1, P2: the mirror MP3 to MP7, four units each, in a symmetric order
foreach row {P1 P2} {
    set items {}
    foreach k {3 4 5 6 7 7 6 5 4 3} {
        set i [expr {$row eq "P1" ? 0 : 2}]
        while {[info exists used(xmp${k}_$i)]} { incr i }
        set used(xmp${k}_$i) 1
        set d [dict get {3 pb 4 nb 5 IB_LDO 6 IB_CMP 7 IB_CLP} $k]
        lappend items [list xmp${k}_$i p 12.5 20 $d pb VSTORE]
    }
    mos_row $row p $y $x0 $items
    set y [expr {[channel $row] - 1.5}]
}
# P3: the detector's diode MPD (8 units) and its 5/8 copy MPC (5 units) interleaved
set items {}
set nd 0
set nc 0
foreach k {d c d c d d c d d c d c d} {
    if {$k eq "d"} { lappend items [list xmpd_$nd p 12.5 20 a a VSTORE]; incr nd } \
    else { lappend items [list xmpc_$nc p 12.5 20 et a VSTORE]; incr nc }
}
mos_row P3 p $y $x0 $items
set y [expr {[channel P3] - 1.5}]
# P4: the small PMOS: inverters, bias-good copy, the EN gate and its driver
mos_row P4 p $y $x0 {
    {xmpi1 p 0.42 2 eb et VSTORE} {xmpi2 p 0.42 1 st eb VSTORE} {xmpbg p 0.42 8 bg pb VSTORE}
    {xmpn1 p 0.42 1 enb st VSTORE} {xmpn2 p 0.42 1 enb bg VSTORE} {xmpo p 0.84 0.5 EN enb VSTORE}}
set y [expr {[channel P4] - 1.5}]

# ---------------------------------------------------------------- NMOS rows
# N1: MN2's first 8 units around MN1, MNS and MNC; N2: MN2's other 8 units
set items {}
foreach k {2 2 2 2 1 s c s 1 2 2 2 2} {
    switch $k {
        2 { set i 0; while {[info exists used(xmn2_$i)]} { incr i }; set used(xmn2_$i) 1
            lappend items [list xmn2_$i n 12.5 20 pb nb rs] }
        1 { set i 0; while {[info exists used(xmn1_$i)]} { incr i }; set used(xmn1_$i) 1
            lappend items [list xmn1_$i n 12.5 20 nb nb VSS] }
        s { set i 0; while {[info exists used(xmns_$i)]} { incr i }; set used(xmns_$i) 1
            lappend items [list xmns_$i n 12.5 20 b nb VSS] }
        c { lappend items {xmnc n 12.5 20 et nb VSS} }
    }
}
mos_row N1 n $y $x0 $items
set y [expr {[channel N1] - 1.5}]
set items {}
for {set i 8} {$i < 16} {incr i} { lappend items [list xmn2_$i n 12.5 20 pb nb rs] }
mos_row N2 n $y $x0 $items
set y [expr {[channel N2] - 1.5}]
# N3: the start-up, the hysteresis switch, the inverters, the leak and the EN gate
mos_row N3 n $y $x0 {
    {xmk n 0.42 1 pb su VSS} {xmnsu n 5 20 su nb VSS} {xmnh n 1 1 h EN b}
    {xmni1 n 0.42 2 eb et VSS} {xmni2 n 0.42 1 st eb VSS} {xmnlk n 0.42 4 bg VSS VSS}
    {xmnn1 n 0.42 1 enb st n1} {xmnn2 n 0.42 1 n1 bg VSS} {xmno n 0.42 0.5 EN enb VSS}}
set y [channel N3]

# ---------------------------------------------------------------- wiring and names
wire_rows {A C P1 P2 P3 P4 N1 N2 N3} $x0
foreach net {VSTORE VSS IB_LDO IB_CMP IB_CLP EN} { name_track $net 1 }
foreach net {pb nb rs su et st bg enb n1 h a b eb} { name_track $net }

select top cell
gds write build/aloteg_bias.gds
quit -noprompt
