* stab: LDO phase margin with the tap tree in the loop, store {vdd}, load {iload}
.include $ROOT/benches/board.spice
.param vdd=2.5 iload=0

xhold VSTORE VSS board_hold vset={vdd}
xload VOUT VSS board_load
Vinj vrefb VREF dc 0 ac 1
xvref vrefb VSS board_vref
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
+ v(xbias.h)={vdd} v(xbias.a)={vdd-0.4} v(xbias.b)={vdd-1.25}
+ v(VOUT)=1.2 v(xldo.g)={vdd-1.0} v(xldo.tail)=0.3 v(xldo.d1)={vdd-0.9} v(xldo.fb)=1.0

.csparam vddc={vdd}
.control
set num_threads=1
setplot const
let state_ok = 0
op
let en_v = v(en)
let vout_v = v(VOUT)
print en_v
print vout_v
* EN must be high and VOUT within 8% of 1.2 V, or no figure
let const.state_ok = 1
if en_v < 0.8*vddc
  let const.state_ok = 0
end
if abs(vout_v - 1.2) > 0.096
  let const.state_ok = 0
end

* loop gain at the OTA's input: a series source between the board's VREF and the pin. The
* pair answers to VREF - FB, so T = V(fb) / (V(VREF) - V(fb)) is the return ratio through
* the pass device, the output, the string and the tap tree.
ac dec 40 1 10meg
let tl = v(xldo.fb)/(v(VREF) - v(xldo.fb))
let tmag = db(tl)
let tph = 180*cph(tl)/pi
meas ac dc_gain_db find tmag at=1
meas ac tmag_min min tmag
if dc_gain_db > 0
  if tmag_min < 0
    meas ac ugf when tmag=0 fall=1
    meas ac ph_ugf find tph when tmag=0 fall=1
    let ugf_khz = ugf/1e3
    print ugf_khz
    if const.state_ok > 0
      let pm_deg = 180 + ph_ugf
      print pm_deg
    end
  end
end
.endc
.end
