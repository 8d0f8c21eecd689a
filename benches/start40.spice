start40: the regulator and clamp from rest on the harvest's transistor current at {emf}
* Step 2 of the start40 bench (benches/start40.py). The harvest is a current into the 22 nF
* store, {ha} + {hb} x VSTORE: the line through the oscillator and doubler's own store
* current at this corner into stores held at 2.0 and 2.3 V (the harvest bench, step 1).
* Below 2.0 V the line is an extrapolation; it sets only how soon the store gets to 2.0 V.
* The regulator (aloteg_reg) and the clamp run on transistors as cells/aloteg.spice wires
* them, with the regulator on its own ammeter (so not the macro's instance), from rest: tester absent, fuses low, REFSEL open, VREF 1.0 V through 10 kohm, PGOOD
* on 1 pF and 10 Mohm, no load.
* Printed: t_store_2v_ms; v_en_rise_v, the store at EN's first rise after 2.0 V;
* ireg_rise_ua, the regulator's largest store current while the store rises from 2.0 V to
* 20 mV below EN's rise, with VOUT at 0 (so that EN's own edge and the LDO's first pass
* current stay out; to the end of the run if EN never rises); t_rail_ms, the first
* time VOUT passes 1.14 V, or 'failed' if it does not within the 25 ms run; vout_end_v and
* vstore_end_v at the end of the run. A figure that can't be found is printed as failed.
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.param emf=0.04 ha=15u hb=-2.5u iload=0

bhar 0 vst I = max({ha} + {hb}*v(vst), 0)
xst  vst 0 board_store
cwst vst 0 60f
vamr vst str 0
xreg str VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp 0 REFSEL PGOOD vrs aloteg_reg
xclp vst 0 ib_clp vrs aloteg_clamp
xout VOUT 0 board_out
xload VOUT 0 board_load
xpgl PGOOD 0 board_pgood
xvref VREF 0 board_vref
xuse VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 0 board_use

.save v(vst) v(VOUT) v(xreg.en) i(vamr)

.control
set num_threads=1
* from rest, up to 25 ms, ended once VOUT has passed 1.14 V
stop when v(vout) > 1.145
tran 1u 25m 0 5u uic
let tlast = time[length(time)-1]
let t2 = -1
let ten = -1
let tpass = -1
meas tran t2 when v(vst)=2.0 rise=1
meas tran tpass when v(vout)=1.14 rise=1
if t2 > 0
  let t_store_2v_ms = t2*1e3
  print t_store_2v_ms
  meas tran ten when v(xreg.en)=1.0 rise=1 td=$&t2
  let tw = tlast
  if ten > t2
    meas tran v_en_rise_v find v(vst) at=$&ten
    print v_en_rise_v
    let vw = v_en_rise_v - 0.02
    meas tran tw when v(vst)=$&vw rise=1
  else
    echo "v_en_rise_v = failed"
  end
  let ireg = i(vamr)
  meas tran irmax max ireg from=$&t2 to=$&tw
  let ireg_rise_ua = irmax*1e6
  print ireg_rise_ua
else
  echo "t_store_2v_ms = failed"
  echo "ireg_rise_ua = failed"
end
if tpass > 0
  let t_rail_ms = tpass*1e3
  print t_rail_ms
else
  echo "t_rail_ms = failed"
end
let vout_end_v = v(vout)[length(time)-1]
let vstore_end_v = v(vst)[length(time)-1]
print vout_end_v
print vstore_end_v
.endc
.end
