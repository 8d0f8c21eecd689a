* loadstep: VOUT's droop for a 0 to 10 uA load step with 1 us edges, store {vdd}
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/benches/instore.spice
.param vdd=3.3 iload=0

* the step: a bench current sink with 1 us edges, 1.5 ms after the store has arrived
.param tstep={tdown+1.5m}
.csparam tstep_c={tstep}
xload VOUT VSS board_load
Istep VOUT VSS dc 0 pwl(0 0 {tstep} 0 {tstep+1u} 10u)
xvref VREF VSS board_vref
xout VOUT VSS board_out
xuse VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS board_use
VSS VSS 0 0

xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
xclp VSTORE VSS ib_clp vrs aloteg_clamp

.csparam vddc={vdd}
.control
set num_threads=1

* from rest to 3.3 V and down to {vdd}, so EN is high as after a charge
alterparam vset = $&vddc
reset
let tpre = tstep_c - 0.2m
let tend = tstep_c + 2m
let tlast = tend - 10u
tran 1u $&tend 0 5u uic
wrdata loadstep.dat v(VOUT) tstep_c
meas tran vpre avg v(VOUT) from=$&tpre to=$&tstep_c
meas tran vmin min v(VOUT) from=$&tstep_c to=$&tend
meas tran vpost find v(VOUT) at=$&tlast
meas tran en_pre find v(xreg.en) at=$&tstep_c
meas tran vst_pre find v(VSTORE) at=$&tstep_c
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
