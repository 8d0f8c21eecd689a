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
* off, so VDDT and the SAR's outputs sit at 0
Vf0 fd0 VSS dc 0
Vf1 fd1 VSS dc 0
Vf2 fd2 VSS dc 0
Vf3 fd3 VSS dc 0
Vf4 fd4 VSS dc 0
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
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS aloteg_reg
xclp VSTORE VSS ib_clp VREF aloteg_clamp

.csparam vddc={vdd}
.control
set num_threads=1
setplot const
let vout_code = vector(32)
let en_code = vector(32)

* Every code is an operating point from the state at the end of one descent to {vdd}.
* The sweep counts the tap index n from 0 to 31: FUSE4 = NOT n[4], FUSE3..0 = n[3..0].
alterparam vtest = 0
let vhold = vddc
source $ROOT/benches/instore.ngs
let descent_ok = const.hold_ok
reset
let n = 0
while n < 32
  let f0 = 1.2*(n - 2*floor(n/2))
  let f1 = 1.2*(floor(n/2) - 2*floor(n/4))
  let f2 = 1.2*(floor(n/4) - 2*floor(n/8))
  let f3 = 1.2*(floor(n/8) - 2*floor(n/16))
  let f4 = 1.2*(1 - floor(n/16))
  alter vf0 dc = $&f0
  alter vf1 dc = $&f1
  alter vf2 dc = $&f2
  alter vf3 dc = $&f3
  alter vf4 dc = $&f4
  op
  let const.vout_code[n] = v(VOUT)
  let const.en_code[n] = v(xreg.en)
  destroy all
  setplot const
  let n = n + 1
end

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
