model harvest grid: oscillator and doubler from rest into a store stepped through its range at {emf}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/board.spice
.param emf=0.05

* TEG, transformer, harvest blocks, and the top level's wire loads as in cells/aloteg.spice
xteg  gate drn 0 board_teg
xosc  gate drn 0 aloteg_osc
xdbl  gate dout 0 aloteg_doubler
vamm  dout vstore 0
cw_gate gate 0 30f
cw_drn  drn  0 30f
cw_st   vstore 0 60f

* the tester holds the store behind 10 ohm and steps it from level to level with 20 us edges
$STORE_STEPS
Rhold hp vstore 10
xst   vstore 0 board_store

.save v(gate) v(vstore) i(vamm)
.save @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
.save @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
.save @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibd]

* from rest, with the harvest bench's step limit
.tran 20n $STOP_TIME 0 80n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* D1's and its well switch's forward junction currents into the n-well are lost to the
* substrate, as the harvest bench counts them
let a1 = @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let a2 = @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let a3 = @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let a4 = @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let a5 = @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let a6 = @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let i_well = a1*(a1 gt 0) + a2*(a2 gt 0) + a3*(a3 gt 0) + a4*(a4 gt 0) + a5*(a5 gt 0) + a6*(a6 gt 0)
let i_store = i(vamm)
wrdata harvest_grid.dat v(gate) v(vstore) i_store i_well
.endc
.end
