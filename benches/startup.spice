* startup: the bias started by a store ramp, a dip to 0.5 V and a second start
.include $ROOT/benches/board.spice
.param vdd=3.3 tramp=1e-2

* store: 0 to {vdd} over {tramp}, 2 ms hold, down to 0.5 V over 10 ms, 1 ms there,
* back to {vdd} over {tramp}, 4 ms hold
.param t1={tramp} t2={tramp+2m} t3={tramp+12m} t4={tramp+13m} t5={2*tramp+13m}
.param tend={2*tramp+17m}
Vsup sp VSS dc {vdd} pwl(0 0 {t1} {vdd} {t2} {vdd} {t3} 0.5 {t4} 0.5 {t5} {vdd})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
xvref VREF VSS board_vref
xout VOUT VSS board_out
xload VOUT VSS board_load
VSS VSS 0 0

* host fuse bits at 0 through 1 kohm; SAR outputs and VTEST grounded through 1 kohm on an
* unpowered tester; VDDT left floating (held low inside)
Vpin pin VSS dc 0
Rf0 pin FUSE0 1k
Rf1 pin FUSE1 1k
Rf2 pin FUSE2 1k
Rf3 pin FUSE3 1k
Rf4 pin FUSE4 1k
Rs0 pin SAR0 1k
Rs1 pin SAR1 1k
Rs2 pin SAR2 1k
Rs3 pin SAR3 1k
Rs4 pin SAR4 1k
Rvt pin VTEST 1k

* the regulator; Vmeas reads the LDO's bias current
xbias VSTORE VSS ib_ldo ib_cmp ib_clp en aloteg_bias
Vmeas ib_ldo ib_ldo_in 0
xldo VSTORE VOUT VREF ib_ldo_in en t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 VSS aloteg_ldo
xsel VSTORE VOUT VDDT FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SAR0 SAR1 SAR2 SAR3 SAR4
+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 VSS aloteg_trimsel
xcmp VDDT VOUT VTEST CMP ib_cmp VSS aloteg_trimcmp
* the clamp's bias input, its NMOS diode
xdclp ib_clp ib_clp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
* top-level wire loads as in cells/aloteg.spice; CMP into the SAR's input
cwl ib_ldo VSS 20f
cwc ib_cmp VSS 20f
cwk ib_clp VSS 20f
cwe en VSS 30f
cwo VOUT VSS 40f
cwcmp CMP VSS 5f
cwt0 t0 VSS 15f
cwt1 t1 VSS 15f
cwt2 t2 VSS 15f
cwt3 t3 VSS 15f
cwt4 t4 VSS 15f
cwtb0 tb0 VSS 15f
cwtb1 tb1 VSS 15f
cwtb2 tb2 VSS 15f
cwtb3 tb3 VSS 15f
cwtb4 tb4 VSS 15f

* on-state guess for the reference operating point: core running, EN high, rail up
.nodeset v(xbias.pb)={vdd-0.92} v(xbias.nb)=0.67 v(xbias.rs)=0.085 v(xbias.su)=0
+ v(xbias.et)=0 v(xbias.st)={vdd} v(xbias.bg)={vdd} v(xbias.enb)=0 v(en)={vdd}
+ v(VOUT)=1.2 v(xldo.g)={vdd-0.7} v(xldo.tail)=0.3 v(xldo.d1)={vdd-0.9} v(xldo.fb)=1.0

.save v(VSTORE) v(en) v(VOUT) i(Vmeas) v(xbias.nb) v(xbias.pb)

.csparam tend={tend} t2={t2} t3={t3} t4={t4} tavg={tend-1m} tlast={tend-10u} vddc={vdd}
.control
set num_threads=1

* from rest: the store source starts at 0 V; the transient runs first, so it cannot
* start from the reference's solution
tran 2u $&tend 0 20u
let iend = i(Vmeas)
meas tran iref_a avg iend from=$&tavg to=$&tend
let iref_na = 1e9*iref_a
print iref_na

* EN against half the store; below a 1 V store nothing can conduct, so ovr is held negative
let vst = v(VSTORE)
let ovr = v(en) - 0.5*vst - 0.5*(vst lt 1)
meas tran ovr_max_up max ovr from=0 to=$&t2
meas tran en_at_t2 find v(en) at=$&t2
meas tran en_min_dip min v(en) from=$&t2 to=$&t4
meas tran en_end find v(en) at=$&tlast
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
set irefv = "$&iref_a"

* reference: the on-state operating point at {vdd} (a one-point DC sweep, so the store is
* at {vdd} and not at the PWL's 0 V)
dc Vsup $&vddc $&vddc 0.1
let iop = i(Vmeas)
let nb_op_v = v(xbias.nb)
let iref_op_na = 1e9*iop
print nb_op_v
print iref_op_na
* a reference below 1 nA is a dead core: no figure
if iop > 1e-9
  let iref_err_pct = 100*abs($irefv - iop)/iop
  print iref_err_pct
end
.endc
.end
