surplus: 150 mV EMF into a free store held only by the clamp
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg.spice
.param emf=0.15

* board
xteg  gate drn 0 board_teg
xst   vstore 0 board_store
xout  vout 0 board_out
xload vout 0 board_load
xref  vref 0 board_vref

* In use the tester is off: VDDT and VTEST float (1 Mohm stands for the idle pad), and
* the host's fuse drivers hold FUSE0..4 low.
rddt  vddt 0 1meg
cddt  vddt 0 2p
rtst  vtest 0 1meg
ccmp  cmp 0 2p
rf0 fuse0 0 1k
rf1 fuse1 0 1k
rf2 fuse2 0 1k
rf3 fuse3 0 1k
rf4 fuse4 0 1k
rs0 sar0 0 1meg
rs1 sar1 0 1meg
rs2 sar2 0 1meg
rs3 sar3 0 1meg
rs4 sar4 0 1meg

xmac gate drn vstore vout vref vtest vddt cmp sar0 sar1 sar2 sar3 sar4
+ fuse0 fuse1 fuse2 fuse3 fuse4 0 aloteg

.save v(gate) v(vstore) v(vout)
* Looser reltol and KLU for this long whole-macro run, as in the system bench
.option reltol=1e-3 klu
.tran 20n 8m 0 80n uic

.control
set num_threads=1
run
let gx = -100
let gn = 100
let sx = -100
meas tran gx max v(gate)
meas tran gn min v(gate)
meas tran sx max v(vstore)
if gx > -100 & gn < 100 & sx > -100
  let gate_peak_v = gx
  if -gn > gx
    let gate_peak_v = -gn
  end
  let vstore_max_v = sx
  echo "gate_peak_v = $&gate_peak_v"
  echo "vstore_max_v = $&vstore_max_v"
  let vend = v(vstore)[length(v(vstore))-1]
  echo "vstore_end_v = $&vend"
else
  echo "surplus: a measure failed"
end
.endc
.end
