* stablow: LDO phase margin with the tap tree in the loop just above EN's fall, 10 uA
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/benches/instore.spice
.param vdd=2.0 iload=1e-5

xload VOUT VSS board_load
Vinj vrefb VREF dc 0 ac 1
xvref vrefb VSS board_vref
xout VOUT VSS board_out
xuse VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS board_use
VSS VSS 0 0

xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
xclp VSTORE VSS ib_clp vrs aloteg_clamp

.save v(VREF)
.control
set num_threads=1
setplot const
let fall_found = 0
let vfall = 0
let state_ok = 0

* EN's fall at this corner: from rest to 3.3 V, then down to 1.5 V, at 0.1 V/ms below 2.0 V
alterparam vset = 1.5
reset
let tend = tdown_c + 0.2m
tran 5u $&tend 0 20u uic
let ovr = v(xreg.en) - 0.5*v(VSTORE)
meas tran en_start find v(xreg.en) at=1m
meas tran ovr_min min ovr from=1m to=$&tend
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

* 40 mV above the fall (a descent lags the DC threshold by about 20 mV), from the end
* state of a second descent that stops there
if fall_found > 0
  let vhold = vfall + 0.04
  source $ROOT/benches/instore.ngs
  reset
  op
  let vstore_v = v(VSTORE)
  let en_v = v(xreg.en)
  let vout_v = v(VOUT)
  print vstore_v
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
  let tl = v(xreg.fb)/(v(vrs) - v(xreg.fb))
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
