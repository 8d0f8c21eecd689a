* The idle bench's circuit and run, shared by benches/idle.spice (REFSEL open, the host's
* VREF) and benches/idle_selfref.spice (REFSEL at VSTORE, the VREF pins open). The
* including deck gives the title, the includes, both VREF pins (VREF, mref) and both REFSEL
* pins (REFSEL, mrefsel).
.param vdd=3.3 emf=0

* the regulator level alone on the tester's supply; its clamp runs from a copy of that
* supply, so the clamp's current stays out of the idle figure
xout VOUT VSS board_out
xuse VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS board_use
VSS VSS 0 0
xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
Vclp cp VSS dc {vdc} pwl(0 0 50u {vtop} {tsettle} {vtop} {tmid} {vknee} {tdown} {vset})
Rclp cp cstore 10
xclp cstore VSS ib_clp vrs aloteg_clamp

* the whole macro with the TEG at 0 V (no harvest): the store's standing drain
Vmac mp VSS dc {vdc} pwl(0 0 50u {vtop} {tsettle} {vtop} {tmid} {vknee} {tdown} {vset})
Rmac mp mstore 10
xmst mstore VSS board_store
xmteg mgate mdrn VSS board_teg
xmout mout VSS board_out
xmuse mvddt mvtest mcmp ms0 ms1 ms2 ms3 ms4 mf0 mf1 mf2 mf3 mf4 VSS board_use
xmac mgate mdrn mstore mout mref mvtest mvddt mcmp ms0 ms1 ms2 ms3 ms4
+ mf0 mf1 mf2 mf3 mf4 VSS mrefsel mpgood aloteg

.save i(Vsup) i(Vmac) v(mout) v(xmac.xreg.en) v(xmac.xreg.enl)
.csparam vddc={vdd}
.control
set num_threads=1

* from rest to 3.3 V and down to {vdd}; the figures are means over the 2 ms that start
* 2 ms after the store has arrived, once the start has settled
alterparam vset = $&vddc
reset
let tfrom = tdown_c + 2m
let tend = tdown_c + 4m
let tlast = tend - 10u
tran 2u $&tend 0 10u uic
let isup = -i(Vsup)
let imac = -i(Vmac)
meas tran iq_a avg isup from=$&tfrom to=$&tend
meas tran istore_a avg imac from=$&tfrom to=$&tend
meas tran vout_start find v(VOUT) at=$&tfrom
meas tran vout_end find v(VOUT) at=$&tlast
meas tran en_end find v(xreg.enl) at=$&tlast
meas tran nb_end find v(xreg.xbias.nb) at=$&tlast
meas tran mvout_end find v(mout) at=$&tlast
meas tran men_end find v(xmac.xreg.enl) at=$&tlast
let vout_v = vout_end
let en_v = en_end
let nb_v = nb_end
let vout_drift_mv = 1e3*(vout_end - vout_start)
print vout_v
print en_v
print nb_v
print vout_drift_mv
* core running, the LDO's enable high and the rail settled within 8%, or no figure
if nb_end > 0.4
  if en_end > 0.8*vddc
    if abs(vout_end - 1.2) < 0.096
      let iq_ua = 1e6*iq_a
      print iq_ua
    end
  end
end
* the macro's LDO enable high and its rail within 8%, or no figure
if men_end > 0.8*vddc
  if abs(mvout_end - 1.2) < 0.096
    let istore_ua = 1e6*istore_a
    print istore_ua
  end
end
.endc
