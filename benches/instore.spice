* In-use store for the regulator benches: EN high after a charge, and the nodeset for it
* The tester's supply feeds the store behind 10 ohm. A transient from rest (uic after a
* reset) ramps it to vtop, above EN's rise at every corner, in 50 us, holds it there until
* tsettle while the bias starts and the rail comes up, and brings it down at 1 V/ms to
* vslow above vset and from there at 0.1 V/ms to vset, which it reaches at tdown. The slow
* part matters: at 1 V/ms the detector chain's displacement current let EN fall about
* 0.1 V early, and some mismatch samples lost EN at a 2.0 V store.
* An operating point sits at vdc. An operating point at 3.3 V with a fixed nodeset failed
* to converge at ss_cold and came up with EN low, so the nodeset is only trusted once
* benches/instore.ngs has copied a descent's end state into the ns_ and nc_ parameters.
.param vtop=3.3 vset=2.5 vslow=0.5 tsettle=1m vdc={vset}
.param vknee={min(vtop,vset+vslow)} tmid={tsettle+(vtop-vknee)*1m+1u}
.param tdown={tmid+(vknee-vset)*10m+1u}
Vsup sp VSS dc {vdc} pwl(0 0 50u {vtop} {tsettle} {vtop} {tmid} {vknee} {tdown} {vset})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store

* EN-high state
.param ns_pb={vtop-0.92} ns_nb=0.67 ns_rs=0.085 ns_su=0 ns_et={vtop-0.05} ns_st={vtop} ns_bg={vtop}
+ ns_enb=0 ns_n1=0 ns_en={vtop} ns_h=0.27 ns_a={vtop-0.88} ns_b=0.27 ns_eb=0 ns_vout=1.2
+ ns_g={vtop-1.0} ns_tail=0.3 ns_d1={vtop-0.9} ns_fb=1.0 ns_ps={vtop}
* the mode select in the VREF pin's mode (REFSEL open) and power good, rail good
.param ns_srb={vtop} ns_sr=0 ns_okm={vtop} ns_enlb=0 ns_enl={vtop} ns_refsel=0 ns_pgb=0 ns_pgg1={vtop}
* the clamp (xclp in every bench that includes this file), near its knee at vtop
.param nc_tap={vtop/3} nc_d2={2*vtop/3} nc_tp=0.33 nc_tl=0.29 nc_n1={vtop-0.89} nc_n2={vtop-1.77} nc_n3={vtop-2.66} nc_m1={vtop-1.75}
+ nc_m2={vtop-0.85} nc_pr={vtop-0.87} nc_sn=0.67 nc_r1={vtop-0.85} nc_r2={vtop-1.7} nc_b1={vtop-0.71} nc_b2={vtop-1.4} nc_b3={vtop-2.08}
+ nc_e4=0.02 nc_e5=0.02 nc_ss=0
.nodeset v(xreg.xbias.pb)={ns_pb} v(xreg.xbias.nb)={ns_nb} v(xreg.xbias.rs)={ns_rs}
+ v(xreg.xbias.su)={ns_su} v(xreg.xbias.et)={ns_et} v(xreg.xbias.st)={ns_st}
+ v(xreg.xbias.bg)={ns_bg} v(xreg.xbias.enb)={ns_enb} v(xreg.xbias.n1)={ns_n1}
+ v(xreg.en)={ns_en} v(xreg.xbias.h)={ns_h} v(xreg.xbias.a)={ns_a} v(xreg.xbias.b)={ns_b}
+ v(xreg.xbias.eb)={ns_eb}
+ v(VOUT)={ns_vout} v(xreg.xldo.g)={ns_g} v(xreg.xldo.tail)={ns_tail}
+ v(xreg.xldo.d1)={ns_d1} v(xreg.fb)={ns_fb} v(xreg.xldo.ps)={ns_ps}
.nodeset v(xreg.xrs.srb)={ns_srb} v(xreg.xrs.sr)={ns_sr} v(xreg.xrs.okm)={ns_okm} v(xreg.xrs.enlb)={ns_enlb} v(xreg.enl)={ns_enl} v(REFSEL)={ns_refsel} v(xreg.xpg.pgb)={ns_pgb} v(xreg.xpg.g1)={ns_pgg1}
.nodeset v(xclp.tap)={nc_tap} v(xclp.d2)={nc_d2} v(xclp.tp)={nc_tp} v(xclp.tl)={nc_tl} v(xclp.n1)={nc_n1} v(xclp.n2)={nc_n2}
+ v(xclp.n3)={nc_n3} v(xclp.m1)={nc_m1} v(xclp.m2)={nc_m2} v(xclp.pr)={nc_pr} v(xclp.sn)={nc_sn} v(xclp.r1)={nc_r1}
+ v(xclp.r2)={nc_r2} v(xclp.b1)={nc_b1} v(xclp.b2)={nc_b2} v(xclp.b3)={nc_b3}
+ v(xclp.e4)={nc_e4} v(xclp.e5)={nc_e5} v(xclp.ss)={nc_ss}
.save v(VSTORE) v(VOUT) v(xreg.en) v(xreg.xbias.pb) v(xreg.xbias.nb) v(xreg.xbias.rs)
.save v(xreg.xbias.su) v(xreg.xbias.et) v(xreg.xbias.st) v(xreg.xbias.bg) v(xreg.xbias.enb)
.save v(xreg.xbias.n1) v(xreg.xbias.h) v(xreg.xbias.a) v(xreg.xbias.b) v(xreg.xbias.eb)
.save v(xreg.xldo.g)
.save v(xreg.xldo.tail) v(xreg.xldo.d1) v(xreg.fb) v(xreg.xldo.ps) v(vrs) v(xreg.enl)
.save v(xreg.xrs.srb) v(xreg.xrs.sr) v(xreg.xrs.okm) v(xreg.xrs.enlb) v(xreg.enl) v(REFSEL) v(xreg.xpg.pgb) v(xreg.xpg.g1)
.save v(xclp.tap) v(xclp.d2) v(xclp.tp) v(xclp.tl) v(xclp.n1) v(xclp.n2) v(xclp.n3) v(xclp.m1) v(xclp.m2) v(xclp.pr) v(xclp.sn) v(xclp.r1) v(xclp.r2) v(xclp.b1) v(xclp.b2) v(xclp.b3)
.save v(xclp.e4) v(xclp.e5) v(xclp.ss)
* The operating points start from a partial nodeset (the bias, EN, the LDO and the clamp), and at a
* 3.3 V store the default 100 iterations ran out before the trim select's latches settled.
.option itl1=2000
.csparam vtop_c={vtop} tdown_c={tdown}
