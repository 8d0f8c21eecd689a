* The rail bench's circuit and trim procedure, shared by benches/rail.spice (REFSEL open,
* the host's VREF) and benches/rail_selfref.spice (REFSEL at VSTORE, the VREF pin open).
* The including deck gives the title, the includes, vdd, the VREF pin and REFSEL.
xout VOUT VSS board_out
xload VOUT VSS board_load
xtest VDDT VTEST VSS board_tester
VSS VSS 0 0

* host fuse bits (0 or 1.2 V) and the SAR's outputs (0 or {vtest}), each through 1 kohm
* into 1 pF of pin and wiring; all low is the mid code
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

* reltol 1e-3, as the whole-circuit bench, for the 240 runs of both modes' rail rows: at
* ss_cold (2.0 V, no load) the nominal run took 29 s against 38 s at the sign-off's 1e-4,
* and at tt in the self-referenced mode 26 s against 46 s; both printed the same codes and
* rail errors to 0.001%
.option reltol=1e-3

xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
xclp VSTORE VSS ib_clp vrs aloteg_clamp

.save v(VDDT) v(CMP)
.csparam vddc={vdd} vtestc={vtest}
.control
set num_threads=1
setplot const
let cmp_ok = 1
let en_low = 0
let ntrim = 0
let vlev = vtestc
let lastc = 0
let laste = 0
let vout_mid_v = 0
let en_mid_v = 0
let vout_trim_v = 0
let en_trim_v = 0

* Trim search at 27 C, store 2.5 V, 5 uA, VDDT at {vtest}, VTEST 1.2 V through 1 kohm, in
* one transient from rest (the store up to 3.3 V and down to 2.5 V at 1 V/ms, which is
* above EN's rise, so the slow part of the descent is left out). The SAR's
* rule on the tap index n: try each bit MSB first, 0.8 ms a trial, keep it while CMP is
* low (VOUT below VTEST). Pins: SAR4 = NOT n[4], SAR3..0 = n[3..0]; all low is the first
* trial, n = 16. The run pauses at the end of each trial, the next trial's pins are
* altered and it resumes. Operating points per trial were tried first and some converged
* to non-physical states.
alterparam vset = 2.5
alterparam vslow = 0
reset
option temp=27
alter @i.xload.iload[dc] = 5e-6
let tnext = tdown_c + 0.8m
let tend = tnext + 4.1m
stop when time > $&tnext
tran 2u $&tend 0 10u uic
let bit = 4
while bit >= 0
  let trial = ntrim + 2^bit
  let k = length(time) - 1
  let const.lastc = v(CMP)[k]
  let const.laste = v(xreg.enl)[k]
  if laste < 0.8*2.5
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
  if bit >= 0
    let trial = ntrim + 2^bit
    let p0 = vlev*(trial - 2*floor(trial/2))
    let p1 = vlev*(floor(trial/2) - 2*floor(trial/4))
    let p2 = vlev*(floor(trial/4) - 2*floor(trial/8))
    let p3 = vlev*(floor(trial/8) - 2*floor(trial/16))
    let p4 = vlev*(1 - floor(trial/16))
    alter vs0 dc = $&p0
    alter vs1 dc = $&p1
    alter vs2 dc = $&p2
    alter vs3 dc = $&p3
    alter vs4 dc = $&p4
    let tnext = tnext + 0.8m
    delete all
    stop when time > $&tnext
    resume
  end
end
delete all
destroy all
setplot const
let trim_n = ntrim
print trim_n
let trim_cmp_valid = cmp_ok
if en_low > 0
  let trim_cmp_valid = 0
end
print trim_cmp_valid

* In use at the corner: its temperature, store {vdd} reached from above, load
* {iload}, the tester off (VDDT and the SAR pins at 0). The mid code and the trimmed code
* each in a transient from rest, so the rail comes up to its code from below (at no load
* only the string's 150 nA would pull VOUT down to a lower code); VOUT is read 1 ms after
* the store has arrived.
alterparam vtest = 0
alterparam vset = $&vddc
alterparam vslow = 0.5
reset
let tend = tdown_c + 1m
tran 2u $&tend 0 10u uic
let k = length(time) - 1
let const.vout_mid_v = v(VOUT)[k]
let const.en_mid_v = v(xreg.enl)[k]
destroy all
setplot const
let f0 = 1.2*(ntrim - 2*floor(ntrim/2))
let f1 = 1.2*(floor(ntrim/2) - 2*floor(ntrim/4))
let f2 = 1.2*(floor(ntrim/4) - 2*floor(ntrim/8))
let f3 = 1.2*(floor(ntrim/8) - 2*floor(ntrim/16))
let f4 = 1.2*(1 - floor(ntrim/16))
reset
let tend = tdown_c + 1m
alter vf0 dc = $&f0
alter vf1 dc = $&f1
alter vf2 dc = $&f2
alter vf3 dc = $&f3
alter vf4 dc = $&f4
tran 2u $&tend 0 10u uic
let k = length(time) - 1
let const.vout_trim_v = v(VOUT)[k]
let const.en_trim_v = v(xreg.enl)[k]
destroy all
setplot const
print vout_mid_v
print en_mid_v
print vout_trim_v
print en_trim_v

* the LDO's enable (EN, and REFOK in the self-referenced mode) high at both codes and the
* mid code's rail within 8%, or no figure
let rail_ok = 1
if en_mid_v < 0.8*vddc
  let rail_ok = 0
end
if en_trim_v < 0.8*vddc
  let rail_ok = 0
end
if abs(vout_mid_v - 1.2) > 0.096
  let rail_ok = 0
end
let rail_checked = rail_ok
print rail_checked
if rail_ok > 0
  let untrimmed_err_pct = 100*abs(vout_mid_v - 1.2)/1.2
  print untrimmed_err_pct
  * the trimmed figure only from a search whose every decision was a clean logic level
  * with the LDO's enable high
  if trim_cmp_valid > 0
    let trimmed_err_pct = 100*abs(vout_trim_v - 1.2)/1.2
    print trimmed_err_pct
  end
end
.endc
