* The whole-circuit bench's circuit and run, shared by benches/system.spice (REFSEL open,
* the host's VREF) and benches/system_selfref.spice (REFSEL at VSTORE, the VREF pin open).
* The including deck gives the title, the includes, the VREF pin and REFSEL.
.param emf=0.05 store0=0 iload=0

* macro and board
xdut  GATE DRN VSTORE VOUT VREF VTEST VDDT CMP sar0 sar1 sar2 sar3 sar4
+ fuse0 fuse1 fuse2 fuse3 fuse4 0 refsel pgood aloteg
xteg  GATE DRN 0 board_teg
xst   VSTORE 0 board_store
xout  VOUT 0 board_out
xload VOUT 0 board_load
xpgl  pgood 0 board_pgood

* in use: tester absent, fuses unprogrammed
xuse  VDDT VTEST CMP sar0 sar1 sar2 sar3 sar4 fuse0 fuse1 fuse2 fuse3 fuse4 0 board_use

.ic v(VSTORE)={store0}
.save v(vout) v(vstore) v(xdut.xreg.en) v(gate) v(xdut.xreg.xbias.rs) v(pgood)
* Looser reltol, KLU and a 250 ns step limit for this long run: at reltol 1e-4 the whole
* circuit needs about 100 s of CPU a millisecond. On the harvest bench (tt, 50 mV) these
* settings read 1.4 % less store current than the sign-off's, so they err on the slow side.
.option reltol=1e-3 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The run ends 5 ms after VOUT first passes 1.14 V, which leaves t_rail's band check and
* the settled error to the post script; a rail that never gets there runs the full 21 ms.
* It pauses every simulated millisecond to print its progress, since a run takes minutes.
let tnext = 1m
stop when v(vout) > 1.14
stop when time > $&tnext
tran 1u 21m 0 250n uic
while 1
  let tnow = time[length(time)-1]
  let tnow_ms = 1e3*tnow
  let vout_now = v(vout)[length(time)-1]
  let vstore_now = v(vstore)[length(time)-1]
  echo "progress: $&tnow_ms ms simulated, store $&vstore_now V, VOUT $&vout_now V"
  if vout_now gt 1.14
    break
  end
  if tnow gt 20.99m
    break
  end
  let tnext = tnow + 1m
  delete all
  stop when v(vout) > 1.14
  stop when time > $&tnext
  resume
end
let tpass = time[length(time)-1]
if tpass lt 20.99m
  let tend = tpass + 5m
  let tpass_ms = 1e3*tpass
  echo "progress: VOUT passed 1.14 V at $&tpass_ms ms, 5 ms more to settle"
  delete all
  stop when time > $&tend
  resume
end
* The reference current is read across the beta multiplier's resistor (res_high_po 0.35 x
* 4700 um, about 4.68 Mohm at tt); only its ratio to its final value is used.
let ibias_na = v(xdut.xreg.xbias.rs) / 4.68e6 * 1e9
wrdata system.dat v(vout) v(vstore) ibias_na v(pgood)
let tlast = time[length(time)-1]
let tfrom = tlast - 100u
meas tran vout_end avg v(vout) from=$&tfrom to=$&tlast
meas tran vstore_end avg v(vstore) from=$&tfrom to=$&tlast
.endc
