knee: the clamp's knee alone, its store node fed with 1 uA, IB from a bias on a held store
.include $ROOT/benches/board.spice

* Part C of the clamp bench by itself, operating point only: the harvest is a current
* source with 1 Gohm of output resistance, and the clamp's IB comes from a bias block on a
* store held at 3.3 V with the LDO's and the comparator's input diodes on its other outputs.
* A bias in its zero state gives no figure.
xvref VREF 0 board_vref
ifeedc 0 stc dc 1u
rfeedc stc 0 1g
xstc  stc 0 board_store
xclc  stc 0 ibc VREF aloteg_clamp
xhbi  sh 0 board_hold vset=3.3
xbias sh 0 ibl ibd ibc en aloteg_bias
xdl   ibl ibl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xdd   ibd ibd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11

* on-state guesses: the core running, the clamp near its knee
.nodeset v(xbias.pb)=2.38 v(xbias.nb)=0.67 v(xbias.rs)=0.085 v(xbias.su)=0
.nodeset v(xclc.tap)=1.09 v(xclc.d2)=2.18 v(xclc.tp)=0.35 v(xclc.sn)=0.5
+ v(xclc.n1)=2.7 v(xclc.n2)=2.1 v(xclc.n3)=1.5
+ v(xclc.m1)=2.1 v(xclc.m2)=2.6 v(xclc.pr)=2.3

.control
set num_threads=1
op
if v(xbias.nb) > 0.5
  let v_knee_v = v(stc)
  print v_knee_v
end
.endc
.end
