* rail: VOUT untrimmed, over the 32 codes, and trimmed with the SAR's rule, one mismatch sample
.include $ROOT/benches/board.spice
.param vdd=2.5 iload=0 vtest=1.8
* Every run starts from an operating point at vtop, above EN's rise at every corner, and
* goes on in a transient from it (uic starts from it) in which the store comes
* down to vlow by 0.5 ms and holds, so EN is in the state it has in use after a charge.
* DC sweeps lose EN's state inside its hysteresis. The start disturbs the detector's small
* nodes and the board's sources restart their edges; all has settled by 0.3 ms.
.param vtop=3.3 vlow=2.5

Vsup sp VSS dc {vtop} pwl(0 {vtop} 0.3m {vtop} 0.5m {vlow})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
xvref VREF VSS board_vref
xout VOUT VSS board_out
xload VOUT VSS board_load
xtest VDDT VTEST VSS board_tester
VSS VSS 0 0

* host fuse bits (0 or 1.2 V) and the SAR's outputs (0 or {vtest}), each through 1 kohm
* into 1 pF of pin and wiring. The fuse sources count n from 0 to 31 in one transient,
* slot 0 to 1 ms and 0.25 ms for each further code, upwards so that VOUT rises at every
* step (only the ladder's 150 nA would pull it down at no load).
Vf0 fd0 VSS dc 0 pwl(0 0 1.000m 0 1.001m 1.2 1.250m 1.2 1.251m 0 1.500m 0 1.501m 1.2 1.750m 1.2
+ 1.751m 0 2.000m 0 2.001m 1.2 2.250m 1.2 2.251m 0 2.500m 0 2.501m 1.2 2.750m 1.2
+ 2.751m 0 3.000m 0 3.001m 1.2 3.250m 1.2 3.251m 0 3.500m 0 3.501m 1.2 3.750m 1.2
+ 3.751m 0 4.000m 0 4.001m 1.2 4.250m 1.2 4.251m 0 4.500m 0 4.501m 1.2 4.750m 1.2
+ 4.751m 0 5.000m 0 5.001m 1.2 5.250m 1.2 5.251m 0 5.500m 0 5.501m 1.2 5.750m 1.2
+ 5.751m 0 6.000m 0 6.001m 1.2 6.250m 1.2 6.251m 0 6.500m 0 6.501m 1.2 6.750m 1.2
+ 6.751m 0 7.000m 0 7.001m 1.2 7.250m 1.2 7.251m 0 7.500m 0 7.501m 1.2 7.750m 1.2
+ 7.751m 0 8.000m 0 8.001m 1.2 8.250m 1.2 8.251m 0 8.500m 0 8.501m 1.2)
Vf1 fd1 VSS dc 0 pwl(0 0 1.250m 0 1.251m 1.2 1.750m 1.2 1.751m 0 2.250m 0 2.251m 1.2 2.750m 1.2
+ 2.751m 0 3.250m 0 3.251m 1.2 3.750m 1.2 3.751m 0 4.250m 0 4.251m 1.2 4.750m 1.2
+ 4.751m 0 5.250m 0 5.251m 1.2 5.750m 1.2 5.751m 0 6.250m 0 6.251m 1.2 6.750m 1.2
+ 6.751m 0 7.250m 0 7.251m 1.2 7.750m 1.2 7.751m 0 8.250m 0 8.251m 1.2)
Vf2 fd2 VSS dc 0 pwl(0 0 1.750m 0 1.751m 1.2 2.750m 1.2 2.751m 0 3.750m 0 3.751m 1.2 4.750m 1.2
+ 4.751m 0 5.750m 0 5.751m 1.2 6.750m 1.2 6.751m 0 7.750m 0 7.751m 1.2)
Vf3 fd3 VSS dc 0 pwl(0 0 2.750m 0 2.751m 1.2 4.750m 1.2 4.751m 0 6.750m 0 6.751m 1.2)
Vf4 fd4 VSS dc 1.2 pwl(0 1.2 4.750m 1.2 4.751m 0)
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
* the tester level as a number for the control section
Vlev lev VSS dc {vtest}
Rlev lev VSS 1meg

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

* EN-high state at the top of the sweep: core running, detector past its threshold
.nodeset v(xbias.pb)={vtop-0.92} v(xbias.nb)=0.67 v(xbias.rs)=0.085 v(xbias.su)=0
+ v(xbias.et)=0 v(xbias.st)={vtop} v(xbias.bg)={vtop} v(xbias.enb)=0 v(en)={vtop}
+ v(VOUT)=1.2 v(xldo.g)={vtop-1.0} v(xldo.tail)=0.3 v(xldo.d1)={vtop-0.9} v(xldo.fb)=1.0

.csparam vddc={vdd} vtopc={vtop}
.control
set num_threads=1
* loop state lives in the const plot, which outlives every analysis
setplot const
let vout_code = vector(32)
let en_code = vector(32)
let cmp_ok = 1
let en_low = 0
let ntrim = 0
let vlev = 0
let lastc = 0
let laste = 0

* tester level
op
let const.vlev = v(lev)
destroy all
setplot const

* trim search at 27 C, store 2.5 V, 5 uA, VDDT at {vtest}, VTEST 1.2 V through 1 kohm.
* The SAR's rule on the tap index n: try each bit MSB first, keep it while CMP is low
* (VOUT below VTEST). Pins: SAR4 = NOT n[4], SAR3..0 = n[3..0].
let bit = 4
while bit >= 0
  let trial = ntrim + 2^bit
  let p0 = vlev*(trial - 2*floor(trial/2))
  let p1 = vlev*(floor(trial/2) - 2*floor(trial/4))
  let p2 = vlev*(floor(trial/4) - 2*floor(trial/8))
  let p3 = vlev*(floor(trial/8) - 2*floor(trial/16))
  let p4 = vlev*(1 - floor(trial/16))
  reset
  option temp=27
  alter @i.xload.iload[dc] = 5e-6
  alter vs0 dc = $&p0
  alter vs1 dc = $&p1
  alter vs2 dc = $&p2
  alter vs3 dc = $&p3
  alter vs4 dc = $&p4
  op
  tran 2u 0.8m 0 20u uic
  meas tran cmp_end find v(CMP) at=0.79m
  meas tran en_end find v(en) at=0.79m
  let const.lastc = cmp_end
  let const.laste = en_end
  destroy all
  setplot const
  if laste < 2.0
    let en_low = 1
  end
  if lastc > 0.2*vlev
    if lastc < 0.8*vlev
      let cmp_ok = 0
    end
  end
  if lastc < 0.5*vlev
    let ntrim = trial
  end
  let bit = bit - 1
end
let trim_n = ntrim
print trim_n
let trim_cmp_valid = cmp_ok
print trim_cmp_valid

* the corner: its temperature, store {vdd}, load {iload}; the tester off (VDDT and the SAR
* pins at 0), the 32 codes on FUSE0..4 in one transient
alterparam vtest = 0
alterparam vlow = $&vddc
reset
op
tran 2u 8.76m 0 20u uic
let n = 0
while n < 32
  let tread = 0.995m + 0.25m*n
  meas tran vout_n find v(VOUT) at=$&tread
  meas tran en_n find v(en) at=$&tread
  let const.vout_code[n] = vout_n
  let const.en_code[n] = en_n
  let n = n + 1
end
destroy all
setplot const

* EN must be high at every code and the mid code's rail within 8%
let en_min_v = vecmin(en_code)
let vout_mid_v = vout_code[16]
print en_min_v
print vout_mid_v
let rail_ok = 1
if en_min_v < 0.8*vddc
  let rail_ok = 0
end
if vout_mid_v < 1.104
  let rail_ok = 0
end
if vout_mid_v > 1.296
  let rail_ok = 0
end
let rail_checked = rail_ok
print rail_checked

if rail_ok > 0
  let untrimmed_err_pct = 100*abs(vout_mid_v - 1.2)/1.2
  print untrimmed_err_pct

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

  * the trimmed code, held at the corner; only from a search whose every decision was a
  * clean logic level with EN high
  if trim_cmp_valid > 0
    if en_low < 1
      let vout_trim_v = vout_code[ntrim]
      let trimmed_err_pct = 100*abs(vout_trim_v - 1.2)/1.2
      print vout_trim_v
      print trimmed_err_pct
    end
  end
end
.endc
.end
