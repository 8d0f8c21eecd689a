# aloteg_trimcmp: the trim comparator placed from the kit's device generators and wired by hand (um)

load aloteg_trimcmp -force
snap internal

source layout/lib/wires.tcl

proc gate_to_ring_top {name} {
    global pin
    lassign $pin($name,ring) x1 y1 x2 y2
    set x [px $name gt]
    m1bar [expr {$x-0.12}] [py $name gt] [expr {$x+0.12}] [expr {$y2+0.1}]
}

# ---------------------------------------------------------------- load row (PMOS, VDDT)
# The load and mirror stacks interleaved device by device, so both sides see the same
# gradient, then the second stage and the output inverter's PMOS.
set y_p 40.0
set x 5.0
foreach {name w l} {xmp_ld1 16 20 xmp_mr1 16 20 xmp_ld2 16 20 xmp_mr2 16 20
                    xmp_ld3 16 20 xmp_mr3 16 20 xmp_ld4 16 20 xmp_mr4 16 20
                    xmp_cs1 4 20 xmp_cs2 4 20 xmp_out 2 0.5} {
    set half [expr {$l/2.0 + 0.815}]
    mos $name p $w $l [expr {$x+$half}] $y_p 0 1
    set x [expr {$x + 2*$half + 0.6}]
}
set p_right $x

# tracks below the row
set y_da 28.0
set y_db 27.2
set y_ld1 26.4
set y_ld2 25.6
set y_ld3 24.8
set y_mr1 24.0
set y_mr2 23.2
set y_mr3 22.4
set y_o1 21.6
set y_out 20.8

foreach name {xmp_ld1 xmp_ld2 xmp_ld3 xmp_ld4 xmp_mr1 xmp_mr2 xmp_mr3 xmp_mr4} { to_track $name gb $y_da }
to_track xmp_ld1 d $y_da
to_track xmp_ld1 s $y_ld1
to_track xmp_ld2 d $y_ld1
to_track xmp_ld2 s $y_ld2
to_track xmp_ld3 d $y_ld2
to_track xmp_ld3 s $y_ld3
to_track xmp_ld4 d $y_ld3
to_track xmp_mr1 d $y_db
to_track xmp_mr1 s $y_mr1
to_track xmp_mr2 d $y_mr1
to_track xmp_mr2 s $y_mr2
to_track xmp_mr3 d $y_mr2
to_track xmp_mr3 s $y_mr3
to_track xmp_mr4 d $y_mr3
foreach name {xmp_cs1 xmp_cs2} {
    to_track $name gb $y_db
    to_track $name d $y_o1
}
to_track xmp_out gb $y_o1
to_track xmp_out d $y_out
foreach name {xmp_ld4 xmp_mr4 xmp_cs1 xmp_cs2 xmp_out} { strip_to_ring $name s top }

track $y_da -1.0 [px xmp_mr4 gb]
track $y_db -2.0 [px xmp_cs2 gb]
track $y_ld1 [px xmp_ld1 s] [px xmp_ld2 d]
track $y_ld2 [px xmp_ld2 s] [px xmp_ld3 d]
track $y_ld3 [px xmp_ld3 s] [px xmp_ld4 d]
track $y_mr1 [px xmp_mr1 s] [px xmp_mr2 d]
track $y_mr2 [px xmp_mr2 s] [px xmp_mr3 d]
track $y_mr3 [px xmp_mr3 s] [px xmp_mr4 d]
track $y_o1 50.0 [px xmp_out gb]
track $y_out 52.0 [px xmp_out d]
name_net da metal3 [px xmp_ld1 gb] $y_da
name_net db metal3 [px xmp_cs1 gb] $y_db
name_net o1 metal3 [px xmp_cs2 d] $y_o1
name_net OUT metal3 [expr {[px xmp_out d]-0.5}] $y_out 1

# VDDT: the rings' tops on one metal 1 strap, out to the left for the enable gate
set y_vs [ring_top xmp_ld1]
m1bar -5.2 [expr {$y_vs-0.115}] $p_right [expr {$y_vs+0.115}]
foreach name {xmp_cs1 xmp_cs2 xmp_out} {
    set xc [px $name gt]
    m1bar [expr {$xc-0.2}] [expr {[ring_top $name]-0.1}] [expr {$xc+0.2}] [expr {$y_vs+0.115}]
}
name_net VDDT metal1 10.0 $y_vs 1

# ---------------------------------------------------------------- input pair (NMOS)
# A cross-quad of four 40/8 halves with a dummy at each end of both rows: INP's halves on
# one diagonal, INN's on the other. The upper row has its gate contacts below, the lower
# row above, so every pair net runs in the channel between them. In the lower row the
# left strip is the drain.
set y_n1 -10.0
set y_n2 -59.8
set x 5.0
foreach {upper lower} {xdl1 xdl3 xmn_inpa xmn_innb xmn_inna xmn_inpb xdl2 xdl4} {
    mos $upper n 40 8 [expr {$x+4.815}] $y_n1 0 1
    mos $lower n 40 8 [expr {$x+4.815}] $y_n2 1 0
    set x [expr {$x + 10.23}]
}
set n_right $x
foreach name {xdl1 xdl2} {
    strip_to_ring $name s top
    strip_to_ring $name d top
    gate_to_ring $name
}
foreach name {xdl3 xdl4} {
    strip_to_ring $name s bottom
    strip_to_ring $name d bottom
    gate_to_ring_top $name
}

set y_inp_u -31.8
set y_inn_u -32.6
set y_da_u -33.4
set y_db_u -34.2
set y_tail -35.0
set y_da_l -35.8
set y_db_l -36.6
set y_inp_l -37.4
set y_inn_l -38.2
to_track xmn_inpa gb $y_inp_u
to_track xmn_inna gb $y_inn_u
to_track xmn_inpa d $y_da_u
to_track xmn_inna d $y_db_u
to_track xmn_inpa s $y_tail
to_track xmn_inna s $y_tail
to_track xmn_innb d $y_tail
to_track xmn_inpb d $y_tail
to_track xmn_inpb s $y_da_l
to_track xmn_innb s $y_db_l
to_track xmn_inpb gt $y_inp_l
to_track xmn_innb gt $y_inn_l
track $y_inp_u -3.0 [px xmn_inpa gb]
track $y_inn_u -4.0 [px xmn_inna gb]
track $y_da_u -1.0 [px xmn_inpa d]
track $y_db_u -2.0 [px xmn_inna d]
track $y_tail [px xmn_inpa s] 48.0
track $y_da_l -1.0 [px xmn_inpb s]
track $y_db_l -2.0 [px xmn_innb s]
track $y_inp_l -3.0 [px xmn_inpb gt]
track $y_inn_l -4.0 [px xmn_innb gt]
name_net INP metal3 -2.8 $y_inp_u 1
name_net INN metal3 -3.8 $y_inn_u 1
name_net tail metal3 [expr {$n_right+1.0}] $y_tail

# risers on metal 2 at the left: da and db up to the load row, INP and INN between rows
proc riser {x y1 y2 args} {
    rect metal2 [expr {$x-0.07}] $y1 [expr {$x+0.07}] $y2
    foreach y $args { via2 $x $y }
}
riser -1.0 $y_da_l $y_da $y_da_u $y_da_l $y_da
riser -2.0 $y_db_l $y_db $y_db_u $y_db_l $y_db
riser -3.0 $y_inp_l $y_inp_u $y_inp_u $y_inp_l
riser -4.0 $y_inn_l $y_inn_u $y_inn_u $y_inn_l

# ---------------------------------------------------------------- bias and output row (NMOS)
set y_n3 -90.0
set x 5.0
foreach {name w l} {xmn_en 2 1 xmn_ib 4 8 xmn_tail 4 8 xmn_sink 4 8 xmn_out 1 0.5} {
    set half [expr {$l/2.0 + 0.815}]
    mos $name n $w $l [expr {$x+$half}] $y_n3 0 1
    set x [expr {$x + 2*$half + 0.6}]
}
set y_ibd -94.0
set y_ib -94.8
set y_en -95.6
set y_tailn -96.4
set y_o1n -97.2
set y_outn -98.0
to_track xmn_en d $y_ib
to_track xmn_en s $y_ibd
to_track xmn_en gb $y_en
to_track xmn_ib d $y_ibd
foreach name {xmn_ib xmn_tail xmn_sink} { to_track $name gb $y_ibd }
to_track xmn_tail d $y_tailn
to_track xmn_sink d $y_o1n
to_track xmn_out gb $y_o1n
to_track xmn_out d $y_outn
foreach name {xmn_ib xmn_tail xmn_sink xmn_out} { strip_to_ring $name s top }
track $y_ibd [px xmn_en s] [px xmn_sink gb]
track $y_ib -1.0 [px xmn_en d]
track $y_en -5.0 [px xmn_en gb]
track $y_tailn [px xmn_tail d] 48.0
track $y_o1n [px xmn_sink d] 50.0
track $y_outn [px xmn_out d] 52.0
name_net ibd metal3 [px xmn_ib gb] $y_ibd
name_net IB metal3 -0.8 $y_ib 1

# tail, o1 and OUT up the right side, VDDT to the enable gate down the left
riser 48.0 $y_tailn $y_tail $y_tailn $y_tail
riser 50.0 $y_o1n $y_o1 $y_o1n $y_o1
riser 52.0 $y_outn $y_out $y_outn $y_out
rect metal2 -5.07 $y_en -4.93 $y_vs
via2 -5.0 $y_en
via1 -5.0 $y_vs

# VSS: each row's rings on a metal 1 strap, the straps joined by a spine at the right
set y_t1 [ring_top xdl1]
set y_b2 [ring_bottom xdl3]
set y_t3 [ring_top xmn_ib]
m1bar 0.0 [expr {$y_t1-0.115}] 45.2 [expr {$y_t1+0.115}]
m1bar 0.0 [expr {$y_b2-0.115}] 45.2 [expr {$y_b2+0.115}]
m1bar 4.0 [expr {$y_t3-0.115}] 45.2 [expr {$y_t3+0.115}]
foreach name {xmn_en xmn_out} {
    set xc [px $name gt]
    m1bar [expr {$xc-0.2}] [expr {[ring_top $name]-0.1}] [expr {$xc+0.2}] [expr {$y_t3+0.115}]
}
m1bar 44.75 [expr {$y_t3-0.115}] 45.2 [expr {$y_t1+0.115}]
name_net VSS metal1 44.97 -40.0 1

# ---------------------------------------------------------------- write
select top cell
gds write build/aloteg_trimcmp.gds
quit -noprompt
