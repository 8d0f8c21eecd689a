* stab: LDO phase margin with the tap tree in the loop, store {vdd}, load {iload}
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/benches/instore.spice
.param vdd=2.5 iload=0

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
.csparam vddc={vdd}
.control
set num_threads=1
setplot const
let state_ok = 0

* operating point at the end of a descent from above EN's rise
let vhold = vddc
source $ROOT/benches/instore.ngs
reset
op
let en_v = v(xreg.en)
let vout_v = v(VOUT)
print en_v
print vout_v
* EN must have held high in the descent and be high here, VOUT within 8% of 1.2 V, or
* no figure
let const.state_ok = const.hold_ok
if en_v < 0.8*vddc
  let const.state_ok = 0
end
if abs(vout_v - 1.2) > 0.096
  let const.state_ok = 0
end

* loop gain at the OTA's input: a series source between the board's VREF and the pin. The
* pair answers to VRS - FB (VRS is VREF through the reference select), so
* T = V(fb) / (V(vrs) - V(fb)) is the return ratio through the pass device, the output, the
* string and the tap tree.
ac dec 40 1 10meg
let tl = v(xreg.fb)/(v(vrs) - v(xreg.fb))
let tmag = db(tl)
let tph = 180*cph(tl)/pi
wrdata stab.dat tmag tph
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
