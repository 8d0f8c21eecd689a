# aloteg_ldo: the LDO core placed from the kit's device generators and wired by hand (um)

load aloteg_ldo -force
snap internal

source layout/lib/wires.tcl

# ---------------------------------------------------------------- tap string
# One array of 205 equal bars: two dummies at each end, then (left to right) Rbot as 152
# units, the 31 trim units and Rtop as 18 units. Series index i counts from VOUT (Rtop's
# outer bar, i = 0, array index 202) to VSS (i = 200, array index 2); bars i and i + 1
# are joined at the top for even i and at the bottom for odd i, so every tap is taken
# at a bar end.
set string_x 96.0
set string_y 112.0
set bar_pitch 0.83
set bar_half 19.615
box [um [expr {$string_x-(204*0.415+0.74)}]] [um [expr {$string_y-($bar_half+2.645)}]] \
    [um [expr {$string_x-(204*0.415+0.74)}]] [um [expr {$string_y-($bar_half+2.645)}]]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xstring l 39.23 nx 205 guard 1 \
    viagb 100 viagt 100
proc bar_x {index} { global string_x bar_pitch; return [expr {$string_x + ($index-102)*$bar_pitch}] }
set pad_lo [expr {$bar_half-0.055}]
set pad_hi [expr {$bar_half+2.05}]
set ring_top [expr {$string_y+$bar_half+2.645}]
set ring_bottom [expr {$string_y-$bar_half-2.645}]

for {set i 0} {$i < 200} {incr i} {
    set a [expr {202-$i}]
    set x1 [expr {[bar_x [expr {$a-1}]]-0.125}]
    set x2 [expr {[bar_x $a]+0.125}]
    if {$i % 2 == 0} {
        m1bar $x1 [expr {$string_y+$pad_lo}] $x2 [expr {$string_y+$pad_hi}]
    } else {
        m1bar $x1 [expr {$string_y-$pad_hi}] $x2 [expr {$string_y-$pad_lo}]
    }
}

# dummies and the VSS end tied to the ring
foreach a {0 1 203 204} {
    set x [bar_x $a]
    m1bar [expr {$x-0.125}] [expr {$string_y+$pad_lo}] [expr {$x+0.125}] $ring_top
    m1bar [expr {$x-0.125}] $ring_bottom [expr {$x+0.125}] [expr {$string_y-$pad_lo}]
}
set x [bar_x 2]
m1bar [expr {$x-0.125}] [expr {$string_y+$pad_lo}] [expr {$x+0.125}] $ring_top

# ---------------------------------------------------------------- tap tree
# Level j has 32 >> j switches under the pairs of level j - 1; each level's channel below
# it carries T(j), TB(j) and the level's outputs.
set tree_x 40.0
set tree_y 60.0
set row_pitch 9.0
set switch_pitch 2.73
proc switch_x {level i} {
    global tree_x switch_pitch
    set pitch [expr {$switch_pitch * (1 << $level)}]
    return [expr {$tree_x + ($i+0.5)*$pitch - $switch_pitch/2.0}]
}
for {set level 0} {$level < 5} {incr level} {
    set y [expr {$tree_y - $level*$row_pitch}]
    set count [expr {32 >> $level}]
    set y_t [expr {$y-3.8}]
    set y_tb [expr {$y-4.6}]
    set y_out [expr {$y-5.4}]
    for {set i 0} {$i < $count} {incr i} {
        set x [switch_x $level $i]
        mos xs${level}_$i n 4 0.5 $x $y
        if {$i % 2} { to_track xs${level}_$i gb $y_t } else { to_track xs${level}_$i gb $y_tb }
        to_track xs${level}_$i d $y_out
        if {$level > 0} { to_track xs${level}_$i s [expr {$y+$row_pitch-5.4}] }
    }
    # gate lines, with the ports at their left ends
    set left [expr {$tree_x - 4.0}]
    track $y_t $left [switch_x $level [expr {$count-1}]]
    track $y_tb $left [switch_x $level [expr {$count-2}]]
    name_net T$level metal3 [expr {$left+0.2}] $y_t 1
    name_net TB$level metal3 [expr {$left+0.2}] $y_tb 1
    # outputs: each pair of this level joins one input of the next
    for {set k 0} {$k < $count/2} {incr k} {
        track $y_out [expr {[px xs${level}_[expr {2*$k}] d]}] [expr {[px xs${level}_[expr {2*$k+1}] d]}]
    }
    # guard rings to the VSS spine
    set ring_y [expr {$y + 2.965}]
    m1bar [expr {$tree_x-1.3}] [expr {$ring_y-0.115}] 141.3 [expr {$ring_y+0.115}]
}
# FB: the last level's two outputs, carried to the OTA; a pin for power good
set y_fb [expr {$tree_y - 4*$row_pitch - 5.4}]
track $y_fb [px xs4_0 d] 142.0
name_net FB metal3 142.0 $y_fb 1

# taps to the first level: a metal 2 drop from each tap to its own track in the channel
# above level 0, then across on metal 3
for {set k 0} {$k < 32} {incr k} {
    set x_tap [expr {$string_x + (82.5-$k)*$bar_pitch}]
    if {$k % 2} { set y_tap [expr {$string_y + $bar_half + 1.0}] } else { set y_tap [expr {$string_y - $bar_half - 1.0}] }
    set y_k [expr {64.0 + 0.8*$k}]
    stub $x_tap $y_tap $y_k
    to_track xs0_$k s $y_k
    track $y_k [px xs0_$k s] $x_tap
}

# VSS spine between the tree and the OTA, up to the string's ring
m1bar 140.85 17.0 141.3 [expr {$ring_bottom+0.1}]
name_net VSS metal1 141.07 20.0 1

# ---------------------------------------------------------------- OTA
# NMOS row: dummy, pair as A B B A, dummy, then the tail in four fingers; 0.6 um between
# rings keeps the HV implants apart
set y_n 40.0
set x 144.0
foreach {name w l} {xdl 10 1 xmni1a 10 1 xmni2a 10 1 xmni2b 10 1 xmni1b 10 1 xdr 10 1
                    xmnta 10 4 xmntb 10 4 xmntc 10 4 xmntd 10 4} {
    set half [expr {$l/2.0 + 0.815}]
    mos $name n $w $l [expr {$x+$half}] $y_n 0 1
    set x [expr {$x + 2*$half + 0.6}]
}
mos xmnb n 5 4 [expr {$x+2.815}] 37.5 0 1

foreach name {xdl xdr} {
    strip_to_ring $name s top
    strip_to_ring $name d top
    gate_to_ring $name
}
foreach name {xmnta xmntb xmntc xmntd xmnb} { strip_to_ring $name s top }
# the row's rings and MNB's share their bottom side's height
m1bar 140.85 [expr {$y_n-5.965-0.115}] [expr {$x+5.73}] [expr {$y_n-5.965+0.115}]

# tracks below the NMOS row
set y_tail 33.0
set y_fbo 32.2
set y_vref 31.4
set y_ib 30.6
foreach name {xmni1a xmni2a xmni2b xmni1b} { to_track $name s $y_tail }
foreach name {xmnta xmntb xmntc xmntd} { to_track $name d $y_tail; to_track $name gb $y_ib }
foreach name {xmni1a xmni1b} { to_track $name gb $y_fbo }
foreach name {xmni2a xmni2b} { to_track $name gb $y_vref }
to_track xmnb gb $y_ib
to_track xmnb d $y_ib
track $y_tail [px xmni1a s] [px xmntd d]
track $y_fbo 142.0 [px xmni1b gb]
track $y_vref [px xmni2a gb] [expr {[px xmni2b gb]+1.0}]
track $y_ib [px xmnta gb] [px xmnb d]
# fb rises from the tree's channel to the pair's track
rect metal2 141.93 $y_fb 142.07 $y_fbo
via2 142.0 $y_fb
via2 142.0 $y_fbo
name_net tail metal3 [px xmntb d] $y_tail
name_net VREF metal3 [expr {[px xmni2b gb]+0.8}] $y_vref 1
name_net IB metal3 [px xmnb d] $y_ib 1

# PMOS mirror as A B B A of 32 um fingers, their bottoms where the 2 um fingers' were, and
# the pass gate's hold
set y_p 51.5
set y_pm [expr {$y_p - 1.0 + 16.0}]
set x 146.0
foreach name {xmpl1a xmpl2a xmpl2b xmpl1b} {
    mos $name p 32 0.7 [expr {$x+1.165}] $y_pm 0 1
    set x [expr {$x + 2.93}]
}
mos xmpe p 0.42 0.5 161.5 $y_p 0 1
foreach name {xmpl1a xmpl2a xmpl2b xmpl1b xmpe} { strip_to_ring $name s top }

set y_g 47.0
set y_d1 47.8
set y_en 48.6
foreach name {xmpl1a xmpl1b xmni1a xmni1b} { to_track $name d $y_d1 }
foreach name {xmpl2a xmpl2b xmni2a xmni2b xmpe} { to_track $name d $y_g }
foreach name {xmpl1a xmpl2a xmpl2b xmpl1b} { to_track $name gb $y_d1 }
to_track xmpe gb $y_en
track $y_d1 [px xmpl1a gb] [px xmni1b d]
track $y_en [px xmpe gb] [expr {[px xmpe gb]+1.5}]
name_net d1 metal3 [px xmpl2b gb] $y_d1
name_net EN metal3 [expr {[px xmpe gb]+1.3}] $y_en 1

# ---------------------------------------------------------------- pass device
# four 10 um fingers in one n-well ring, sources on ps, drains on VOUT
set y_pass 56.0
set x 168.0
foreach name {xmppa xmppb xmppc xmppd} {
    mos $name p 10 0.5 [expr {$x+1.065}] $y_pass
    set x [expr {$x + 2.73}]
}
set y_ps 63.0
set y_out 64.3
foreach name {xmppa xmppb xmppc xmppd} {
    to_track $name gb $y_g
    to_track $name s $y_ps
    to_track $name d $y_out
}
track $y_g [px xmpl2a d] [px xmppd gb]
name_net g metal3 [expr {[px xmpe d]+1.0}] $y_g

# degeneration: two unit bars in their own ring, VSTORE at the top, ps at the bottom
set deg_x 184.0
set deg_y 86.0
box [um [expr {$deg_x-1.155}]] [um [expr {$deg_y-$bar_half-2.645}]] [um [expr {$deg_x-1.155}]] [um [expr {$deg_y-$bar_half-2.645}]]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrdeg l 39.23 nx 2 guard 1 \
    viagb 100 viagt 100
foreach dx {-0.415 0.415} {
    stub [expr {$deg_x+$dx}] [expr {$deg_y-$bar_half-1.0}] $y_ps
}
track $y_ps [px xmppa s] [expr {$deg_x+0.415}]
name_net ps metal3 [expr {$deg_x-2.0}] $y_ps

# VOUT: Rtop's outer bar down to the drains' track, 1 um wide under the pass device
set x_out [bar_x 202]
stub $x_out [expr {$string_y-$bar_half-1.0}] $y_out
track $y_out [px xmppa d] $x_out
rect metal3 [expr {[px xmppa d]-0.17}] [expr {$y_out-0.5}] [expr {$x_out+0.17}] [expr {$y_out+0.5}]
name_net VOUT metal3 [expr {$x_out-0.5}] $y_out 1

# VSTORE: the mirror's and MPE's rings on one metal 1 strap at their tops, the pass
# device's along its bottom, and the degeneration's top pads on metal 2
set y_vs [ring_top xmpl1a]
m1bar 145.9 [expr {$y_vs-0.115}] 166.8 [expr {$y_vs+0.115}]
m1bar 161.3 [expr {[ring_top xmpe]-0.1}] 161.7 [expr {$y_vs+0.1}]
set y_pb [expr {$y_pass - 6.01}]
m1bar 166.4 [expr {$y_pb-0.6}] 188.0 [expr {$y_pb+0.115}]
m1bar 166.4 [expr {$y_pb-0.115}] 166.8 [expr {$y_vs+0.115}]
rect metal1 [expr {$deg_x-0.54}] [expr {$deg_y+$bar_half+0.3}] [expr {$deg_x+0.54}] [expr {$deg_y+$bar_half+1.7}]
via1 [expr {$deg_x+0.415}] [expr {$deg_y+$bar_half+1.0}]
rect metal2 [expr {$deg_x+0.345}] [expr {$deg_y+$bar_half+0.85}] 187.5 [expr {$deg_y+$bar_half+1.15}]
rect metal2 187.0 [expr {$y_pb-0.6}] 188.0 [expr {$deg_y+$bar_half+1.15}]
rect via1 187.12 [expr {$y_pb-0.47}] 187.38 [expr {$y_pb-0.21}]
rect via1 187.62 [expr {$y_pb-0.47}] 187.88 [expr {$y_pb-0.21}]
name_net VSTORE metal1 150.0 $y_vs 1

# the degeneration's ring to the string's, over their tops
set deg_top [expr {$deg_y+$bar_half+2.645}]
m1bar 183.0 [expr {$deg_top-0.1}] 183.3 [expr {$ring_top+0.115}]
m1bar 181.0 [expr {$ring_top-0.115}] 183.3 [expr {$ring_top+0.115}]

# ---------------------------------------------------------------- write
select top cell
gds write build/aloteg_ldo.gds
quit -noprompt
