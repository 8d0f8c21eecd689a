clamp: store clamp voltage, knee, leakage, loop phase margin and the store ramp from rest
.include $ROOT/benches/board.spice
.include $ROOT/benches/clamp_parts.spice
.param ishunt=250e-6 tramp=5m

* Every clamp gets its IB from its own aloteg_bias on the same store, whose other outputs
* feed the LDO's and the comparator's input diodes. The clamp has no VOUT input, so the
* ramp case has VOUT at 0 by construction.

xvref VREF 0 board_vref

* A: store fed with {ishunt}
* The harvest is a current source; 1 Gohm stands for its output resistance. VPROBE is the
* only path from the store to the clamp, so the loop gain is -v(sta)/v(pa). The biases of
* A and C run from a store held at 3.3 V: on a current-fed node the bias has a second DC
* solution (its inverters crossing near 2.2 V) that the operating point can land in.
ifeed 0 sta dc {ishunt}
rfeed sta 0 1g
xsta  sta 0 board_store
vprobe sta pa dc 0 ac 1
xcla  pa 0 iba VREF aloteg_clamp
cw_a  pa 0 60f
xhbi  sh 0 board_hold vset=3.3
xbia  sh 0 iba clamp_bias

* B: store held at 2.0 V for the leakage
xhold stb 0 board_hold vset=2.0
vamb  stb pb 0
xclb  pb 0 ibb VREF aloteg_clamp
cw_b  pb 0 60f
xbib  stb 0 ibb clamp_bias

* C: store fed with 1 uA for the knee, as A
ifeedc 0 stc dc 1u
rfeedc stc 0 1g
xstc  stc 0 board_store
vamc  stc pc 0
xclc  pc 0 ibc VREF aloteg_clamp
cw_c  pc 0 60f
xbic  sh 0 ibc clamp_bias

* D: from rest, the harvest charges the store from 0 to about 2.1 V over {tramp}, with the
* reference off (D0, the host's VREF pin at 0 through its 10 kohm) and on (D1). The feed
* is a current, as the harvest is; it carries the two biases' 0.3 uA on top, and ends
* with a 100 us edge.
.param iramp={2.1*22n/tramp + 0.3u}
isd   0 std dc 0 pwl(0 0 1u {iramp} {tramp} {iramp} {tramp+100u} 0)
rsd   std 0 1g
xstd  std 0 board_store
rvr0  vr0 0 10k
cvr0  vr0 0 1p
vamd0 std pd0 0
xcld0 pd0 0 ibd0 vr0 aloteg_clamp
cw_d0 pd0 0 60f
xbid0 std 0 ibd0 clamp_bias
vamd1 std pd1 0
xcld1 pd1 0 ibd1 VREF aloteg_clamp
cw_d1 pd1 0 60f
xbid1 std 0 ibd1 clamp_bias

* on-state guesses: cores running, clamps near their knee
.nodeset v(xbia.xbias.pb)=2.38 v(xbia.xbias.nb)=0.67 v(xbia.xbias.rs)=0.085 v(xbia.xbias.su)=0
+ v(xbib.xbias.pb)=1.08 v(xbib.xbias.nb)=0.67 v(xbib.xbias.rs)=0.085 v(xbib.xbias.su)=0
+ v(xbic.xbias.pb)=2.38 v(xbic.xbias.nb)=0.67 v(xbic.xbias.rs)=0.085 v(xbic.xbias.su)=0
.nodeset v(xcla.tap)=1.13 v(xcla.d2)=2.27 v(xcla.tp)=0.35 v(xcla.sn)=0.6
+ v(xcla.n1)=2.8 v(xcla.n2)=2.2 v(xcla.n3)=1.6
+ v(xcla.m1)=2.2 v(xcla.m2)=2.7 v(xcla.pr)=2.4
.nodeset v(xclc.tap)=1.09 v(xclc.d2)=2.18 v(xclc.tp)=0.35 v(xclc.sn)=0.5
+ v(xclc.n1)=2.7 v(xclc.n2)=2.1 v(xclc.n3)=1.5
+ v(xclc.m1)=2.1 v(xclc.m2)=2.6 v(xclc.pr)=2.3

.save v(sta) v(pa) v(stc) v(std) i(vprobe) i(vamb) i(vamc) i(vamd0) i(vamd1)
.save v(xbia.xbias.nb) v(xbib.xbias.nb) v(xbic.xbias.nb) v(xbid0.xbias.nb) v(xbid1.xbias.nb)

.csparam tendc={tramp+1m}
.control
set num_threads=1

* forced currents and leakage
op
let i_clamp_ua = 1e6*i(vprobe)
let i_knee_ua = 1e6*i(vamc)
print i_clamp_ua
print i_knee_ua
* a bias in its zero state gives no figure
set ok_a = 0
if v(xbia.xbias.nb) > 0.5
  set ok_a = 1
  let v_clamp_v = v(sta)
  print v_clamp_v
end
if v(xbib.xbias.nb) > 0.5
  let i_leak_na = 1e9*i(vamb)
  print i_leak_na
end
if v(xbic.xbias.nb) > 0.5
  let v_knee_v = v(stc)
  print v_knee_v
end

ac dec 50 1 100meg
let tl = -v(sta)/v(pa)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fc = -1
let phc = -1000
meas ac fc when tdb=0 fall=1
if fc > 0
  meas ac phc find tph at=$&fc
end
if fc > 0 & phc > -1000 & $ok_a > 0
  let pm_deg = 180 + phc
  let fc_khz = fc*1e-3
  print pm_deg
  print fc_khz
else
  echo "clamp: no loop crossover found"
end

* ramp from rest; the D nodes start at 0 from the operating point with the feed at 0.
* Gear integration here: when EN switches in the biases, trapezoidal steps of a few ps
* make the store's 1 nH ESL ring numerically at hundreds of nA.
option method=gear
tran 5u $&tendc 0 20u
meas tran v_ramp_top_v max v(std)
meas tran nb_d0 find v(xbid0.xbias.nb) at=$&tendc
meas tran nb_d1 find v(xbid1.xbias.nb) at=$&tendc
meas tran d0_peak max i(vamd0)
meas tran d1_peak max i(vamd1)
let i_ramp_peak_na = 1e9*max(d0_peak, d1_peak)
* both biases must have started during the ramp, or the case proves nothing
set ok_d = 0
if nb_d0 > 0.5 & nb_d1 > 0.5
  set ok_d = 1
  print v_ramp_top_v
  print i_ramp_peak_na
end
* The clamp's current is taken as its charge over each 5 us (under one oscillator cycle):
* EN's edge in the biases puts a 0.5 ns displacement spike of up to 30 nA through the
* store's ESL into every capacitance on it, which moves no charge worth counting.
let q0 = integ(i(vamd0))
let q1 = integ(i(vamd1))
linearize q0 q1
let n = length(q0)
let a0 = (q0[1,n-1] - q0[0,n-2])/5u
let a1 = (q1[1,n-1] - q1[0,n-2])/5u
let i_ramp_vref0_na = 1e9*vecmax(a0)
let i_ramp_vref1_na = 1e9*vecmax(a1)
if $ok_d > 0
  print i_ramp_vref0_na
  print i_ramp_vref1_na
  let i_ramp_max_na = i_ramp_vref0_na
  if i_ramp_vref1_na > i_ramp_vref0_na
    let i_ramp_max_na = i_ramp_vref1_na
  end
  print i_ramp_max_na
else
  echo "clamp: a bias did not start in the ramp"
end
.endc
.end
