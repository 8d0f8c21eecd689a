harvest: oscillator and doubler from rest into a store held at {vdd}
.include $ROOT/benches/board.spice
.param emf=0.05 vdd=2.0

* TEG, transformer, macro harvest blocks, held store
xteg  gate drn 0 board_teg
xosc  gate drn 0 aloteg_osc
xdbl  gate dout 0 aloteg_doubler
vamm  dout vstore 0
xhold vstore 0 board_hold vset={vdd}
* top-level wiring, as in cells/aloteg.spice
cw_gate gate 0 30f
cw_drn  drn  0 30f
cw_st   vstore 0 60f

.save v(gate) v(vstore) i(vamm) v(xteg.emfp) i(v.xteg.vemf)
.save @m.xdbl.xd2.msky130_fd_pr__nfet_g5v0d10v5[ibs]
.save @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
.save @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
.save @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibd]

* From rest: every node at 0 V and no inductor current. The maximum step keeps over 100
* points in a cycle near 105 kHz.
.tran 20n 1.5m 0 80n uic

.control
set num_threads=1
run

* rising zero crossings of GATE, counted first so that no search runs past the last
let g = v(gate)
let npts = length(g)
let gnext = g[1,npts-1]
let gprev = g[0,npts-2]
let rising = (gnext ge 0)*(gprev lt 0)
let nrise = floor(mean(rising)*length(rising) + 0.5)
let ncap = nrise - 1
let tc = vector(ncap + 1)
let ncross = 0
let k = 1
while k <= ncap
  let tk = -1
  meas tran tk when v(gate)=0 rise=$&k
  if tk < 0
    break
  end
  let tc[ncross] = tk
  let ncross = ncross + 1
  let k = k + 1
end

* peak-to-peak swing of each cycle
let ncycle = ncross - 1
let pp = vector(ncap + 1)
let k = 0
while k < ncycle
  let ta = tc[k]
  let tb = tc[k+1]
  let gx = -100
  let gn = 100
  meas tran gx max v(gate) from=$&ta to=$&tb
  meas tran gn min v(gate) from=$&ta to=$&tb
  let pp[k] = gx - gn
  let k = k + 1
end

* build-up: the first cycle at 90 % of the mean of the 100 that follow
let build = -1
let k = 0
while k < ncycle - 100
  let next100 = pp[k+1,k+100]
  let later = mean(next100)
  if pp[k] >= 0.9*later
    let build = k
    break
  end
  let k = k + 1
end

if build < 0
  echo "harvest: no build-up followed by 100 cycles"
else
  let ta = tc[build+1]
  let tb = tc[build+101]
  let ist = 0
  meas tran ist avg i(vamm) from=$&ta to=$&tb

  * D2's X junction to substrate, forward part only
  let id2 = @m.xdbl.xd2.msky130_fd_pr__nfet_g5v0d10v5[ibs]
  let id2f = id2*(id2 gt 0)
  * D1 and its well switch: every forward p+ to n-well current is emitter current of
  * the vertical PNP, so it counts as lost
  let a1 = @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let a2 = @m.xdbl.xd1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  let a3 = @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let a4 = @m.xdbl.xb1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  let a5 = @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let a6 = @m.xdbl.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  let iwf = a1*(a1 gt 0) + a2*(a2 gt 0) + a3*(a3 gt 0) + a4*(a4 gt 0) + a5*(a5 gt 0) + a6*(a6 gt 0)
  let ij = -1
  let iw = -1
  meas tran ij avg id2f from=$&ta to=$&tb
  meas tran iw avg iwf from=$&ta to=$&tb

  * power drawn from the EMF, and what stays in the store
  let pemf = -v(xteg.emfp)*i(v.xteg.vemf)
  let pst = v(vstore)*i(vamm)
  let pin = -1
  let pout = -1
  let vst = -1
  meas tran pin avg pemf from=$&ta to=$&tb
  meas tran pout avg pst from=$&ta to=$&tb
  meas tran vst avg v(vstore) from=$&ta to=$&tb

  if ist <= 0 | ij < 0 | iw < 0 | pin <= 0 | pout <= 0 | vst <= 0
    echo "harvest: a window measure failed"
  else
    let t_build_us = ta*1e6
    let i_store_ua = (ist - iw)*1e6
    let f_khz = 100/(tb - ta)*1e-3
    let window = pp[build+1,build+100]
    let gate_pp_v = mean(window)
    let d2_junction_pct = 100*ij/(ist - iw)
    let d1_well_pct = 100*iw/(ist - iw)
    let p_teg_uw = pin*1e6
    let eff_pct = 100*(pout - iw*vst)/pin
    echo "t_build_us = $&t_build_us"
    echo "i_store_ua = $&i_store_ua"
    echo "f_khz = $&f_khz"
    echo "gate_pp_v = $&gate_pp_v"
    echo "d2_junction_pct = $&d2_junction_pct"
    echo "d1_well_pct = $&d1_well_pct"
    echo "p_teg_uw = $&p_teg_uw"
    echo "eff_pct = $&eff_pct"
  end
end
.endc
.end
