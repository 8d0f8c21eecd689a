* ladder: VOUT over the 32 codes on the fuse pins, store {vdd}, load {iload}
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/benches/instore.spice
.param vdd=2.5 iload=5e-6

xvref VREF VSS board_vref
xout VOUT VSS board_out
xload VOUT VSS board_load
xtest VDDT VTEST VSS board_tester
VSS VSS 0 0

* host fuse bits (0 or 1.2 V) through 1 kohm into 1 pF of pin and wiring; the tester is
* off, so VDDT and the SAR's outputs sit at 0. From t0 the fuse drivers count the tap
* index n from 0 to 31, one code every tslot with 1 us edges (FUSE4 = NOT n[4]), upwards
* so that VOUT rises at every step; only the string's 150 nA would pull it down.
.param t0={tdown+0.5m} tslot=0.25m
.csparam t0_c={t0}
Vf0 fd0 VSS dc 0 pulse(0 1.2 {t0+tslot} 1u 1u {tslot-1u} {2*tslot})
Vf1 fd1 VSS dc 0 pulse(0 1.2 {t0+2*tslot} 1u 1u {2*tslot-1u} {4*tslot})
Vf2 fd2 VSS dc 0 pulse(0 1.2 {t0+4*tslot} 1u 1u {4*tslot-1u} {8*tslot})
Vf3 fd3 VSS dc 0 pulse(0 1.2 {t0+8*tslot} 1u 1u {8*tslot-1u} {16*tslot})
Vf4 fd4 VSS dc 1.2 pulse(1.2 0 {t0+16*tslot} 1u 1u {16*tslot} {64*tslot})
Rf0 fd0 FUSE0 1k
Rf1 fd1 FUSE1 1k
Rf2 fd2 FUSE2 1k
Rf3 fd3 FUSE3 1k
Rf4 fd4 FUSE4 1k
Cf0 FUSE0 VSS 1p
Cf1 FUSE1 VSS 1p
Cf2 FUSE2 VSS 1p
Cf3 FUSE3 VSS 1p
Cf4 FUSE4 VSS 1p
Vs0 sd0 VSS dc 0
Vs1 sd1 VSS dc 0
Vs2 sd2 VSS dc 0
Vs3 sd3 VSS dc 0
Vs4 sd4 VSS dc 0
Rs0 sd0 SAR0 1k
Rs1 sd1 SAR1 1k
Rs2 sd2 SAR2 1k
Rs3 sd3 SAR3 1k
Rs4 sd4 SAR4 1k
Cs0 SAR0 VSS 1p
Cs1 SAR1 VSS 1p
Cs2 SAR2 VSS 1p
Cs3 SAR3 VSS 1p
Cs4 SAR4 VSS 1p
Ccmp CMP VSS 50f

xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
xclp VSTORE VSS ib_clp vrs aloteg_clamp

.csparam vddc={vdd}
.control
set num_threads=1
setplot const
let vout_code = vector(32)
let en_code = vector(32)

* One transient from rest: the store up to 3.3 V and down to {vdd} (EN high as after a
* charge), then the 32 codes from t0, each read 5 us before the end of its slot.
* Operating points per code were tried first, and one code at tt, 3.3 V came up in the
* bias's zero state.
alterparam vtest = 0
alterparam vset = $&vddc
reset
let tend = t0_c + 8.1m
tran 2u $&tend 0 10u uic
wrdata ladder.dat v(VOUT) t0_c
let n = 0
while n < 32
  let tread = t0_c + 0.25m*(n + 1) - 5u
  meas tran vout_n find v(VOUT) at=$&tread
  meas tran en_n find v(xreg.en) at=$&tread
  let const.vout_code[n] = vout_n
  let const.en_code[n] = en_n
  let n = n + 1
end
destroy all
setplot const
let descent_ok = 1

* EN high and the rail in regulation at every code (within 12% of 1.2 V, outside the
* +-9% span), or no figure
let en_min_v = vecmin(en_code)
let vout_min_v = vecmin(vout_code)
let vout_max_v = vecmax(vout_code)
let vout_mid_v = vout_code[16]
print en_min_v
print vout_min_v
print vout_max_v
print vout_mid_v
let sweep_ok = descent_ok
if en_min_v < 0.8*vddc
  let sweep_ok = 0
end
if vout_min_v < 1.056
  let sweep_ok = 0
end
if vout_max_v > 1.344
  let sweep_ok = 0
end
let sweep_checked = sweep_ok
print sweep_checked
if sweep_ok > 0
  let mono = 1
  let stepmax = 0
  let n = 1
  while n < 32
    let st = vout_code[n] - vout_code[n-1]
    if st <= 0
      let mono = 0
    end
    if abs(st) > stepmax
      let stepmax = abs(st)
    end
    let n = n + 1
  end
  let monotonic = mono
  let step_max_pct = 100*stepmax/vout_mid_v
  let span_lo_pct = 100*(vout_mid_v - vout_code[0])/vout_mid_v
  let span_hi_pct = 100*(vout_code[31] - vout_mid_v)/vout_mid_v
  print monotonic
  print step_max_pct
  print span_lo_pct
  print span_hi_pct
end
.endc
.end
