* idle: store current of the bias, LDO and trim select at 3.3 V, no load, from a transient
.include $ROOT/benches/board.spice
.param vdd=3.3 vtop=3.3

* An operating point in the EN-high state starts a 6 ms transient; the figure is the mean
* store current over its last 2 ms, once the start's glitch has settled.
Vsup sp VSS dc {vdd}
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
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
.nodeset v(xbias.pb)={vdd-0.92} v(xbias.nb)=0.67 v(xbias.rs)=0.085 v(xbias.su)=0
+ v(xbias.et)=0 v(xbias.st)={vdd} v(xbias.bg)={vdd} v(xbias.enb)=0 v(en)={vdd}
+ v(VOUT)=1.2 v(xldo.g)={vdd-1.0} v(xldo.tail)=0.3 v(xldo.d1)={vdd-0.9} v(xldo.fb)=1.0

.save v(VSTORE) v(en) v(VOUT) i(Vsup) v(xbias.nb)
.control
set num_threads=1
op
tran 2u 6m 0 10u uic
let isup = -i(Vsup)
meas tran iq_a avg isup from=4m to=6m
meas tran vout_start find v(VOUT) at=4m
meas tran vout_end find v(VOUT) at=5.99m
meas tran en_end find v(en) at=5.99m
meas tran nb_end find v(xbias.nb) at=5.99m
let vout_v = vout_end
let en_v = en_end
let nb_v = nb_end
let vout_drift_mv = 1e3*(vout_end - vout_start)
print vout_v
print en_v
print nb_v
print vout_drift_mv
* core running (nb near 0.67 V), EN high and the rail settled within 8%, or no figure
if nb_end > 0.4
  if en_end > 2.64
    if abs(vout_end - 1.2) < 0.096
      let iq_ua = 1e6*iq_a
      print iq_ua
    end
  end
end
.endc
.end
