surplus: 150 mV EMF into a free store held only by the clamp
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg.spice
.include $ROOT/cells/aloteg_reg.spice
.param emf=0.15 vref=1.0

* board
xteg  gate drn 0 board_teg
xst   vstore 0 board_store
xout  vout 0 board_out
xload vout 0 board_load
xref  vref 0 board_vref
xuse  vddt vtest cmp sar0 sar1 sar2 sar3 sar4 fuse0 fuse1 fuse2 fuse3 fuse4 0 board_use

xmac gate drn vstore vout vref vtest vddt cmp sar0 sar1 sar2 sar3 sar4
+ fuse0 fuse1 fuse2 fuse3 fuse4 0 refsel pgood aloteg

.save v(gate) v(vstore) v(vout)
* Looser reltol and KLU for this long whole-macro run, as in the system bench
.option reltol=1e-3 klu
.tran 20n 30m 0 80n uic

.csparam vrefc={vref}
.control
set num_threads=1

* Run in 0.25 ms slices and stop once the run has settled: VOUT in regulation and flat,
* the store at the clamp (its ripple under 50 mV, and its top and bottom within 2 mV of
* the slice before), and GATE's peak no higher than in the slice before (within 2 mV).
* The store reaches the clamp only after the LDO has charged VOUT, 6 to 9 ms at 150 mV,
* and 12 ms is the limit. The store's own ripple at the clamp is 10 to 20 mV, one pump
* cycle's charge on 22 nF. With VREF at 0 the LDO holds VOUT at 0 and only the clamp
* without its reference holds the store, so the rail's condition is dropped there and the limit is 30 ms: at
* ss_cold the store creeps up for more than 12 ms.
let tslice = 0.25e-3
let tlimit = 12e-3
if vrefc < 0.5
  let tlimit = 30e-3
end
let tnow = 1e-3
stop when time > $&tnow
run

let settled = 0
let prevtop = -100
let prevbottom = -100
let prevpeak = 100
while settled = 0
  let ta = tnow - tslice
  let sx = -100
  let sn = 100
  let vhi = -100
  let vlo = 100
  let wx = -100
  let wn = 100
  meas tran sx max v(vstore) from=$&ta to=$&tnow
  meas tran sn min v(vstore) from=$&ta to=$&tnow
  meas tran vhi max v(vout) from=$&ta to=$&tnow
  meas tran vlo min v(vout) from=$&ta to=$&tnow
  meas tran wx max v(gate) from=$&ta to=$&tnow
  meas tran wn min v(gate) from=$&ta to=$&tnow
  let peak = wx
  if -wn > wx
    let peak = -wn
  end
  let railok = (vlo gt 1.104)*(vhi lt 1.296)*(vhi - vlo lt 0.005)
  if vrefc < 0.5
    let railok = (vhi lt 0.1)
  end
  let storeok = (sx - sn lt 0.05)*(abs(sx - prevtop) lt 0.002)*(abs(sn - prevbottom) lt 0.002)
  let gateok = (peak lt prevpeak + 0.002)*(wx gt -100)*(sx gt -100)
  if railok*storeok*gateok > 0
    let settled = 1
  else
    if tnow >= tlimit - tslice/2
      break
    end
    let prevtop = sx
    let prevbottom = sn
    let prevpeak = peak
    let tnow = tnow + tslice
    delete all
    stop when time > $&tnow
    resume
  end
end

if settled = 0
  echo "surplus: not settled by $&tlimit s"
else
  let gx = -100
  let gn = 100
  let sx = -100
  meas tran gx max v(gate) from=0 to=$&tnow
  meas tran gn min v(gate) from=0 to=$&tnow
  meas tran sx max v(vstore) from=0 to=$&tnow
  if gx > -100 & gn < 100 & sx > -100
    let gate_peak_v = gx
    if -gn > gx
      let gate_peak_v = -gn
    end
    let vstore_max_v = sx
    let t_settled_ms = tnow*1e3
    echo "gate_peak_v = $&gate_peak_v"
    echo "vstore_max_v = $&vstore_max_v"
    echo "vstore_end_v = $&sn"
    echo "gate_peak_end_v = $&peak"
    echo "t_settled_ms = $&t_settled_ms"
  else
    echo "surplus: a measure failed"
  end
end
.endc
.end
