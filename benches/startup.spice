startup: the bias started by a store ramp, a dip to 0.5 V and a second start, in use
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.param vdd=3.3 tramp=1e-2

* store: 0 to {vdd} over {tramp}, 2 ms hold, down to 0.5 V over 10 ms, 1 ms there,
* back to {vdd} over {tramp}, 4 ms hold
.param t1={tramp} t2={tramp+2m} t3={tramp+12m} t4={tramp+13m} t5={2*tramp+13m}
.param tend={2*tramp+17m}
Vsup sp VSS dc {vdd} pwl(0 0 {t1} {vdd} {t2} {vdd} {t3} 0.5 {t4} 0.5 {t5} {vdd})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
xvref  VREF VSS board_vref
xout   VOUT VSS board_out
xload  VOUT VSS board_load
xuse   VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS board_use
VSS VSS 0 0

* the regulator, with the clamp on its IB_CLP as in cells/aloteg.spice
xreg   VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
xclp   VSTORE VSS ib_clp vrs aloteg_clamp

* on-state guess for the reference operating point: core running, EN high, rail up, and
* the clamp as it sits at a 3.3 V store (its chains collapse toward a 2.0 V store); without
* the clamp's nodes the point did not converge at tt and ss_cold, and with the values of the
* clamp before its sink was halved it converged to a dead core at tt (rs at -0.22 V)
.nodeset v(xreg.xbias.pb)={vdd-0.92} v(xreg.xbias.nb)=0.67 v(xreg.xbias.rs)=0.085
+ v(xreg.xbias.su)=0 v(xreg.xbias.et)={vdd} v(xreg.xbias.eb)=0 v(xreg.xbias.st)={vdd}
+ v(xreg.xbias.bg)={vdd} v(xreg.xbias.enb)=0 v(xreg.en)={vdd}
+ v(VOUT)=1.2 v(xreg.xldo.g)={vdd-0.7} v(xreg.xldo.tail)=0.3 v(xreg.xldo.d1)={vdd-0.9}
+ v(xreg.fb)=1.0
* the mode select in the VREF pin's mode, the dead reference and power good with the rail
* good: without these the operating point at 3.3 V fell back to ngspice's transient in 10
* of the 48 runs and took about four times as long
.nodeset v(xreg.xrs.srb)={vdd} v(xreg.xrs.sr)=0 v(xreg.xrs.okm)={vdd} v(xreg.xrs.enlb)=0
+ v(xreg.enl)={vdd} v(REFSEL)=0 v(xreg.vsr)=0 v(xreg.xpg.pgb)=0 v(xreg.xpg.g1)={vdd}
+ v(xreg.xpg.ed)={vdd} v(xreg.xpg.enb)=0 v(PGOOD)=1.2
.nodeset v(xclp.tap)={vdd/3} v(xclp.d2)={2*vdd/3} v(xclp.tp)=0.35 v(xclp.tl)=0.32
+ v(xclp.n1)={vdd-0.83} v(xclp.n2)={max(vdd-1.66,0.1)} v(xclp.n3)={max(vdd-2.49,0.1)}
+ v(xclp.m1)={max(vdd-1.63,0.1)} v(xclp.m2)={vdd-0.77} v(xclp.pr)={vdd-0.83} v(xclp.sn)=0.59
+ v(xclp.r1)={vdd-0.81} v(xclp.r2)={max(vdd-1.62,0.1)} v(xclp.b1)={vdd-0.68}
+ v(xclp.b2)={max(vdd-1.36,0.1)} v(xclp.b3)={max(vdd-2.03,0.1)}
+ v(xclp.e4)=0.02 v(xclp.e5)=0.02 v(xclp.ss)=0 v(xclp.kd)=0.43

.save v(VSTORE) v(xreg.en) v(VOUT) v(xreg.xbias.rs) v(xreg.xbias.nb)

.csparam tend={tend} t2={t2} t4={t4} tavg={tend-1m} tlast={tend-10u} vddc={vdd}
.control
set num_threads=1

* reference first: the on-state operating point at {vdd} (a one-point DC sweep, so the
* store is at {vdd} and not at the PWL's 0 V)
* At a 3.3 V store with slow devices and cold, the default 100 iterations end the direct
* solve, and the fallback's pseudo-transient lands on a state with the core's resistor at
* -0.25 V. With 2000 iterations and KLU the direct solve reaches the running core at every
* corner of the ranges (the sparse solver still missed it with low resistors).
option klu
option itl1=2000
dc Vsup $&vddc $&vddc 0.1
let rs_op = v(xreg.xbias.rs)
let nb_op_v = v(xreg.xbias.nb)
let rs_op_mv = 1e3*rs_op
print nb_op_v
print rs_op_mv
set rsopv = "$&rs_op"

* from rest: the store source starts at 0 V
tran 2u $&tend 0 20u

* reference current as the voltage across the core's resistor RB; only the ratio to the
* on-state operating point below is judged
meas tran rs_end avg v(xreg.xbias.rs) from=$&tavg to=$&tend
let rs_end_mv = 1e3*rs_end
print rs_end_mv

* EN against half the store; below a 1 V store nothing can conduct, so ovr is held negative
let vst = v(VSTORE)
let ovr = v(xreg.en) - 0.5*vst - 0.5*(vst lt 1)
meas tran ovr_max_up max ovr from=0 to=$&t2
meas tran en_at_t2 find v(xreg.en) at=$&t2
meas tran en_min_dip min v(xreg.en) from=$&t2 to=$&t4
meas tran en_end find v(xreg.en) at=$&tlast
let en_end_v = en_end
print en_end_v
if ovr_max_up > 0
  meas tran enr find vst when ovr=0 rise=1
  let en_rise_v = enr
  print en_rise_v
end
if en_at_t2 > 0.5*vddc
  if en_min_dip < 0.25
    meas tran enf find vst when ovr=0 fall=1 td=$&t2
    let en_fall_v = enf
    print en_fall_v
  end
end
set rsendv = "$&rs_end"

* below 20 mV across RB (about 4 nA) the core is dead: no figure
if $rsopv > 0.02
  let iref_err_pct = 100*abs($rsendv - $rsopv)/$rsopv
  print iref_err_pct
end
.endc
.end
