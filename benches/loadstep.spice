* loadstep: VOUT's droop for a 0 to 10 uA load step with 1 us edges, store {vdd}
.include $ROOT/benches/board.spice
.param vdd=3.3 iload=0 vtop=3.3

* An operating point at 3.3 V (above EN's rise at every corner) starts the transient; the
* store holds there for 0.5 ms, while the detector's small nodes recover from the start,
* then comes down to {vdd} by 1 ms, so EN is high as after a charge.
Vsup sp VSS dc {vtop} pwl(0 {vtop} 0.5m {vtop} 1m {vdd})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
xload VOUT VSS board_load
* the step: a bench current sink with 1 us edges at 3 ms
Istep VOUT VSS dc 0 pwl(0 0 3m 0 3.001m 10u)
xvref VREF VSS board_vref
xout VOUT VSS board_out
VSS VSS 0 0

* host fuse bits at 0 (the mid code) through 1 kohm; SAR outputs and VTEST grounded through
* 1 kohm on an unpowered tester; VDDT left floating (held low inside)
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

* the regulator and the trim comparator
xbias VSTORE VSS ib_ldo ib_cmp ib_clp en aloteg_bias
xldo VSTORE VOUT VREF ib_ldo en t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 VSS aloteg_ldo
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

* EN-high state: core running, detector past its threshold, rail up
.nodeset v(xbias.pb)={vtop-0.92} v(xbias.nb)=0.67 v(xbias.rs)=0.085 v(xbias.su)=0
+ v(xbias.et)=0 v(xbias.st)={vtop} v(xbias.bg)={vtop} v(xbias.enb)=0 v(en)={vtop}
+ v(VOUT)=1.2 v(xldo.g)={vtop-1.0} v(xldo.tail)=0.3 v(xldo.d1)={vtop-0.9} v(xldo.fb)=1.0

.save v(VSTORE) v(en) v(VOUT)
.control
set num_threads=1
op
tran 1u 5m 0 5u uic
meas tran vpre avg v(VOUT) from=2.8m to=3m
meas tran vmin min v(VOUT) from=3m to=5m
meas tran vpost find v(VOUT) at=4.99m
meas tran en_pre find v(en) at=3m
meas tran vst_pre find v(VSTORE) at=3m
let vout_pre_v = vpre
let vout_post_v = vpost
let en_v = en_pre
print vout_pre_v
print vout_post_v
print en_v
* EN high and VOUT within 8% before the step, or no figure
if en_pre > 0.8*vst_pre
  if abs(vpre - 1.2) < 0.096
    let droop_mv = 1e3*(vpre - vmin)
    print droop_mv
  end
end
.endc
.end
