# aloteg_clamp: the store shunt clamp placed from the kit's device generators and wired by
# net (um). Multi-finger devices of the schematic are drawn as their unit devices, each in
# its own guard ring; every PMOS sits in its own well on its source, so a well is shared
# only where the sources are one net.

load aloteg_clamp -force
snap internal

source layout/lib/wires.tcl
source layout/lib/rows.tcl

proc units {count name type w l d g s} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out [list ${name}_$i $type $w $l $d $g $s] }
    return $out
}

set x0 0.0
set y 0.0

# ---------------------------------------------------------------- store capacitors
# CM1 and CM2 (3 x 3 MIM, top plate on m1 and m2, bottom plate on the store)
set row_type(cap) c
set row_top(cap) $y
set row_bottom(cap) $y
set row_pins(cap) {}
set xc [expr {$x0 + 10.0}]
foreach {name top} {xcm1 m1 xcm2 m2} {
    set yb [expr {$y - 5.0}]
    box [um $xc] [um $yb] [um $xc] [um $yb]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3 l 3
    # top plate: metal 4 up to a via 3, across on metal 3 to the drop
    # (1.8 um clear of the plates: capm.11 asks 1.34 um from unrelated metal 3)
    rect metal4 [expr {$xc+1.4}] [expr {$yb+2.5}] [expr {$xc+2.0}] [expr {$yb+5.6}]
    rect metal3 [expr {$xc+1.5}] [expr {$yb+5.2}] [expr {$xc+2.9}] [expr {$yb+5.6}]
    rect via3 [expr {$xc+1.54}] [expr {$yb+5.24}] [expr {$xc+1.86}] [expr {$yb+5.56}]
    extra_pin cap [expr {$xc+2.7}] [expr {$yb+5.4}] $top m2
    # bottom plate: a via 2 beside the top plate; the channel's tracks 1.5 um below it
    extra_pin cap [expr {$xc+4.1}] [expr {$yb+1.7}] VSTORE m2 [expr {$yb-0.8}]
    set xc [expr {$xc + 9.0}]
}
set y [expr {[channel cap] - 1.5}]

# ---------------------------------------------------------------- PMOS rows
# P1: the cube reference PR (10 units of 3/12) with J1 and J2 (4 units each), one well on
# the store. J1 and J2 sit together at the left, interleaved, next to the risers: m1 and m2
# are the cube's slow nodes, and their tracks across the whole row cost the store loop
# 4 deg of phase margin at 1 uA.
set p1 {}
foreach k {j1 j2 j2 j1 j1 j2 j2 j1 pr pr pr pr pr pr pr pr pr pr} { lappend p1 $k }
set items {}
array set count {j1 0 j2 0 pr 0}
foreach k $p1 {
    set i $count($k); incr count($k)
    switch $k {
        j1 { lappend items [list xj1_$i p 3 12 m1 pr VSTORE] }
        j2 { lappend items [list xj2_$i p 3 12 m2 pr VSTORE] }
        pr { lappend items [list xpr_$i p 3 12 pr pr VSTORE] }
    }
}
mos_row P1 p $y $x0 $items
set y [expr {[channel P1] - 1.5}]

# P2: Q6 (22 units of 1/2) and R1 (4 units of 1/2), one well on the store
set items [concat [units 22 xq6 p 1 2 SN m2 VSTORE] [units 4 xr1 p 1 2 r1 r1 VSTORE]]
mos_row P2 p $y $x0 $items
set y [expr {[channel P2] - 1.5}]

# P3: the backstop stack (B4 first, on SN), the cube's followers and diodes, R2 and the
# store divider; each in its own well on its source. SN and the cube's nodes start at the
# left, next to their risers.
set items [list \
    {xb4 p 1 4 SN SN b3} {xb3 p 1 4 b3 b3 b2} {xb2 p 1 4 b2 b2 b1} {xb1 p 1 4 b1 b1 VSTORE} \
    {xq5 p 3 6 e5 m1 m2} {xq4 p 3 6 e4 n3 m1} \
    {xq3 p 3 6 n3 n3 n2} {xq2 p 3 6 n2 n2 n1} {xq1 p 3 6 n1 n1 VSTORE}]
set items [concat $items [units 4 xr2 p 1 2 r2 r2 r1] [list \
    {xd3 p 1.68 20 d2 d2 VSTORE} {xd2 p 1.68 20 tap tap d2} {xd1 p 1.68 20 VSS VSS tap}]]
mos_row P3 p $y $x0 $items
set y [expr {[channel P3] - 1.5}]

# ---------------------------------------------------------------- NMOS rows
# N1: MD, the excess sink's three units and the dead-bias divider KD (three units of
# 10/1) with its switch KS first, on SN, next to its riser; then the IB mirror's other
# units (2/8) and MSW. SN's wiring across the row cost 8 deg of the store loop's phase
# margin at 1 uA.
set n1 {{xmd n 3 1 SN SN VSS}}
array set count {ib 0 t 0 x 0}
foreach k {x x x} { lappend n1 [list xmx_$count(x) n 2 8 SN IB VSS]; incr count(x) }
foreach i {0 1 2} { lappend n1 [list xkd_$i n 10 1 SN SN kd] }
lappend n1 {xks n 1 1 kd e4 VSS}
foreach k {ib t ib e4 r e5 ib t ib} {
    switch $k {
        ib { lappend n1 [list xmib_$count(ib) n 2 8 IB IB VSS]; incr count(ib) }
        t  { lappend n1 [list xmt_$count(t) n 2 8 tl IB VSS]; incr count(t) }
        x  { lappend n1 [list xmx_$count(x) n 2 8 SN IB VSS]; incr count(x) }
        r  { lappend n1 {xmr n 2 8 pr IB VSS} }
        e4 { lappend n1 {xe4 n 2 8 e4 IB VSS} }
        e5 { lappend n1 {xe5 n 2 8 e5 IB VSS} }
    }
}
lappend n1 {xmsw n 10 1 tp VREF tl}
mos_row N1 n $y $x0 $n1
set y [expr {[channel N1] - 1.5}]

# N2 to N4: the input pair, M2 as 57 units of 3/12 with M1 in the middle of the middle
# row, a dummy at each row's ends
set dummy {n 3 12 VSS VSS VSS}
set k 0
foreach {row before mid after} {N2 19 0 0 N3 9 1 10 N4 19 0 0} {
    set items [list [concat xdm_${row}_l $dummy]]
    for {set i 0} {$i < $before} {incr i} { lappend items [list xm2_$k n 3 12 r2 VREF tp]; incr k }
    if {$mid} { lappend items {xm1 n 3 12 n3 tap tp} }
    for {set i 0} {$i < $after} {incr i} { lappend items [list xm2_$k n 3 12 r2 VREF tp]; incr k }
    lappend items [list xdm_${row}_r {*}$dummy]
    mos_row $row n $y $x0 $items
    set y [expr {[channel $row] - 1.5}]
}

# N5: the shunt MSH (35 units of 10/0.5) and RS, two 5.73 um bars of high-resistance poly
# in parallel
mos_row N5 n $y $x0 [units 35 xmsh n 10 0.5 VSTORE SN ss]
set xr [expr {$row_right(N5) + 0.4}]
set yr [expr {$y - 9.29}]
box [um $xr] [um $yr] [um $xr] [um $yr]
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xrs l 4 nx 2 guard 1 viagb 100 viagt 100
# lower heads to the ring (VSS), upper heads joined to ss
m1bar [expr {$xr+0.585}] [expr {$yr-0.115}] [expr {$xr+12.485}] [expr {$yr+2.67}]
m1bar [expr {$xr+0.585}] [expr {$yr+6.62}] [expr {$xr+12.485}] [expr {$yr+8.665}]
extra_pin N5 [expr {$xr+3.4}] [expr {$yr+7.64}] ss m1 [expr {$yr-0.115}]
set row_right(N5) [expr {$xr + 13.07 + 0.6}]
set y_bottom [channel N5]

# ---------------------------------------------------------------- wiring and names
wire_rows {cap P1 P2 P3 N1 N2 N3 N4 N5} $x0
foreach net {VSTORE VSS IB VREF} { name_track $net 1 }
foreach net {tap d2 tp tl n1 n2 n3 m1 m2 pr SN r1 r2 b1 b2 b3 ss e4 e5 kd} { name_track $net }

select top cell
gds write build/aloteg_clamp.gds
quit -noprompt
