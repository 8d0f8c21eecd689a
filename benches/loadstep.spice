* loadstep: VOUT's droop for a 0 to 10 uA load step with 1 us edges, store {vdd}
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/benches/instore.spice
.param vdd=3.3 iload=0

* the step: a bench current sink with 1 us edges at 3 ms
xload VOUT VSS board_load
Istep VOUT VSS dc 0 pwl(0 0 3m 0 3.001m 10u)
xvref VREF VSS board_vref
xout VOUT VSS board_out
xuse VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS board_use
VSS VSS 0 0

xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS aloteg_reg
xclp VSTORE VSS ib_clp VREF aloteg_clamp

.csparam vddc={vdd}
.control
set num_threads=1

* from rest to 3.3 V, down to {vdd} by 1.2 ms, so EN is high as after a charge
alterparam vset = $&vddc
reset
tran 1u 5m 0 5u uic
meas tran vpre avg v(VOUT) from=2.8m to=3m
meas tran vmin min v(VOUT) from=3m to=5m
meas tran vpost find v(VOUT) at=4.99m
meas tran en_pre find v(xreg.en) at=3m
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
