detector: the bias alone on the start-up bench's store ramps, EN's rise and fall
.include $ROOT/benches/board.spice
.param vdd=3.3 tramp=1e-2

* The store and its ramps are the start-up bench's: 0 to {vdd} over {tramp}, 2 ms hold,
* down to 0.5 V over 10 ms, 1 ms there, back to {vdd} over {tramp}, 4 ms hold. The bias's
* outputs feed the input diodes they feed in the macro: the LDO's and the comparator's
* (5/4) and the clamp's IB mirror diode (8/8 in four fingers); EN drives only gates.
.param t1={tramp} t2={tramp+2m} t3={tramp+12m} t4={tramp+13m} t5={2*tramp+13m}
.param tend={2*tramp+17m}
Vsup sp VSS dc {vdd} pwl(0 0 {t1} {vdd} {t2} {vdd} {t3} 0.5 {t4} 0.5 {t5} {vdd})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
VSS VSS 0 0

xbias VSTORE VSS ibl ibc ibp EN aloteg_bias
xdl   ibl ibl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xdc   ibc ibc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xdp   ibp ibp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=16 ps=16
* EN's gate load in the macro (the LDO's enable devices and the wiring to them)
cen   EN VSS 30f

.save v(VSTORE) v(EN)
.csparam tend={tend} t2={t2} t4={t4} tlast={tend-10u} vddc={vdd}
.control
set num_threads=1
tran 2u $&tend 0 20u

* EN against half the store; below a 1 V store nothing can conduct, so ovr is held negative
let vst = v(VSTORE)
let ovr = v(EN) - 0.5*vst - 0.5*(vst lt 1)
meas tran ovr_max_up max ovr from=0 to=$&t2
meas tran en_at_t2 find v(EN) at=$&t2
meas tran en_min_dip min v(EN) from=$&t2 to=$&t4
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
.endc
.end
