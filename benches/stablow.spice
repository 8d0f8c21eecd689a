* stablow: LDO phase margin with the tap tree in the loop just above EN's fall, 10 uA
.include $ROOT/benches/board.spice
.param vdd=2.0 iload=1e-5 vset=2.0

* the tester's supply behind 10 ohm into the store; a transient brings it down from 3.3 V
* at 0.1 V/ms to vlow and holds it there, the AC run holds it at vset
.param vlow=1.5 tdn={1e-3+(3.3-vlow)*1e-2} thold={tdn+2e-3}
Vsup sp VSS dc {vset} pwl(0 3.3 1m 3.3 {tdn} {vlow} {thold} {vlow})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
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

* EN-high state: core running, detector past its threshold, rail up; the AC run sets
* every value from the end of a descent that held EN high
.param nspb={vset-0.92} nsnb=0.67 nsrs=0.085 nssu=0 nset=0 nsst={vset} nsbg={vset}
+ nsenb=0 nsn1=0 nsen={vset} nsh={vset} nsa={vset-0.4} nsb={vset-1.25} nsvout=1.2
+ nsg={vset-1.0} nstail=0.3 nsd1={vset-0.9} nsfb=1.0
.nodeset v(xbias.pb)={nspb} v(xbias.nb)={nsnb} v(xbias.rs)={nsrs} v(xbias.su)={nssu}
+ v(xbias.et)={nset} v(xbias.st)={nsst} v(xbias.bg)={nsbg} v(xbias.enb)={nsenb}
+ v(xbias.n1)={nsn1} v(en)={nsen} v(xbias.h)={nsh} v(xbias.a)={nsa} v(xbias.b)={nsb}
+ v(VOUT)={nsvout} v(xldo.g)={nsg} v(xldo.tail)={nstail} v(xldo.d1)={nsd1} v(xldo.fb)={nsfb}

.save v(VSTORE) v(en) v(VOUT) v(VREF) v(xldo.fb) v(xldo.g) v(xldo.tail) v(xldo.d1)
.save v(xbias.pb) v(xbias.nb) v(xbias.rs) v(xbias.su) v(xbias.et) v(xbias.st) v(xbias.bg)
.save v(xbias.enb) v(xbias.n1) v(xbias.h) v(xbias.a) v(xbias.b)
.csparam vddc={vdd}
.control
set num_threads=1
setplot const
let fall_found = 0
let vfall = 0
let state_ok = 0
let hold_ok = 0

* EN's fall at this corner: an operating point at 3.3 V, 1 ms there while the detector's
* small nodes recover from the transient's start, and a slow descent
alterparam vset = 3.3
reset
op
tran 5u 19m 0 20u uic
let ovr = v(en) - 0.5*v(VSTORE)
meas tran en_start find v(en) at=1m
meas tran ovr_min min ovr from=1m to=19m
if en_start > 1.65
  if ovr_min < 0
    meas tran en_fall find v(VSTORE) when ovr=0 fall=1 td=1m
    let en_fall_v = en_fall
    print en_fall_v
    let const.vfall = en_fall
    let const.fall_found = 1
  end
end
destroy all
setplot const

* 40 mV above the fall (the descent lags the DC threshold by about 20 mV): a second descent
* that stops there and holds 2 ms, EN checked high at its end; its end state is the
* operating point's nodeset
if fall_found > 0
  let vuse = vfall + 0.04
  let tstop = 1e-3 + (3.3 - vuse)*1e-2 + 2e-3
  alterparam vset = 3.3
  alterparam vlow = $&vuse
  reset
  op
  tran 5u $&tstop 0 20u uic
  let k = length(time) - 1
  let en_hold = v(en)[k]
  print en_hold
  if en_hold > 0.8*v(VSTORE)[k]
    let const.hold_ok = 1
  end
  let x = v(xbias.pb)[k]
  alterparam nspb = $&x
  let x = v(xbias.nb)[k]
  alterparam nsnb = $&x
  let x = v(xbias.rs)[k]
  alterparam nsrs = $&x
  let x = v(xbias.su)[k]
  alterparam nssu = $&x
  let x = v(xbias.et)[k]
  alterparam nset = $&x
  let x = v(xbias.st)[k]
  alterparam nsst = $&x
  let x = v(xbias.bg)[k]
  alterparam nsbg = $&x
  let x = v(xbias.enb)[k]
  alterparam nsenb = $&x
  let x = v(xbias.n1)[k]
  alterparam nsn1 = $&x
  let x = v(en)[k]
  alterparam nsen = $&x
  let x = v(xbias.h)[k]
  alterparam nsh = $&x
  let x = v(xbias.a)[k]
  alterparam nsa = $&x
  let x = v(xbias.b)[k]
  alterparam nsb = $&x
  let x = v(VOUT)[k]
  alterparam nsvout = $&x
  let x = v(xldo.g)[k]
  alterparam nsg = $&x
  let x = v(xldo.tail)[k]
  alterparam nstail = $&x
  let x = v(xldo.d1)[k]
  alterparam nsd1 = $&x
  let x = v(xldo.fb)[k]
  alterparam nsfb = $&x
  destroy all
  setplot const
  alterparam vset = $&vuse
  reset
  op
  let vstore_v = v(VSTORE)
  print vstore_v
  let en_v = v(en)
  let vout_v = v(VOUT)
  print en_v
  print vout_v
  * EN must have held high in the descent and be high here, VOUT within 8% of 1.2 V, or
  * no figure
  let const.state_ok = const.hold_ok
  if en_v < 0.8*vstore_v
    let const.state_ok = 0
  end
  if abs(vout_v - 1.2) > 0.096
    let const.state_ok = 0
  end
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
end
.endc
.end
