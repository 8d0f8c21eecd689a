aloteg whole circuit from rest at {emf}, store starting at {store0}
* In use the tester is absent: VDDT, VTEST and the SAR pins sit on their pads, pulled down
* by the pads' leakage (100 kohm stands in for it), and CMP drives only its pad. The
* fuse bits come from the host, unprogrammed at cold start: all low (the mid code)
* through the fuse driver's 10 kohm.
.param emf=0.05 store0=0 iload=0
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg.spice

* macro and board
xdut  GATE DRN VSTORE VOUT VREF VTEST VDDT CMP sar0 sar1 sar2 sar3 sar4
+ fuse0 fuse1 fuse2 fuse3 fuse4 0 aloteg
xteg  GATE DRN 0 board_teg
xst   VSTORE 0 board_store
xout  VOUT 0 board_out
xref  VREF 0 board_vref
xload VOUT 0 board_load

* absent tester
Rvddt VDDT 0 100k
Cvddt VDDT 0 2p
Rvtst VTEST 0 100k
Cvtst VTEST 0 2p
Ccmp  CMP 0 2p
Rs0 sar0 0 100k
Rs1 sar1 0 100k
Rs2 sar2 0 100k
Rs3 sar3 0 100k
Rs4 sar4 0 100k
Cs0 sar0 0 1p
Cs1 sar1 0 1p
Cs2 sar2 0 1p
Cs3 sar3 0 1p
Cs4 sar4 0 1p

* unprogrammed fuses
Rf0 fuse0 0 10k
Rf1 fuse1 0 10k
Rf2 fuse2 0 10k
Rf3 fuse3 0 10k
Rf4 fuse4 0 10k
Cf0 fuse0 0 1p
Cf1 fuse1 0 1p
Cf2 fuse2 0 1p
Cf3 fuse3 0 1p
Cf4 fuse4 0 1p

.ic v(VSTORE)={store0}
.save v(vout) v(vstore) v(xdut.xreg.en) v(gate) v(xdut.xreg.xbias.rs)
* Looser reltol, KLU and a 250 ns step limit for this long run: at reltol 1e-4 the whole
* circuit needs about 100 s of CPU a millisecond. On the harvest bench (tt, 50 mV) these
* settings read 1.4 % less store current than the sign-off's, so they err on the slow side.
.option reltol=1e-3 klu
.tran 1u 21m 0 250n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* The reference current is read across the beta multiplier's resistor (res_high_po 0.35 x
* 4700 um, about 4.68 Mohm at tt); only its ratio to its final value is used.
let ibias_na = v(xdut.xreg.xbias.rs) / 4.68e6 * 1e9
linearize v(vout) v(vstore) ibias_na
wrdata system.dat v(vout) v(vstore) ibias_na
meas tran vout_end avg v(vout) from=20.9m to=21m
meas tran vstore_end avg v(vstore) from=20.9m to=21m
.endc
.end
