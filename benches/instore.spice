* In-use store for the regulator benches: EN high after a charge, and the nodeset for it
* The tester's supply feeds the store behind 10 ohm. A transient from rest (uic after a
* reset) ramps it to vtop, above EN's rise at every corner, in 50 us, holds it there until
* tsettle while the bias starts and the rail comes up, and brings it down at 1 V/ms to
* vslow above vset and from there at 0.1 V/ms to vset, which it reaches at tdown. The slow
* part matters: at 1 V/ms the detector chain's displacement current let EN fall about
* 0.1 V early, and some mismatch samples lost EN at a 2.0 V store.
* An operating point sits at vdc. An operating point at 3.3 V with a fixed nodeset failed
* to converge at ss_cold and came up with EN low, so the nodeset is only trusted once
* benches/instore.ngs has copied a descent's end state into the ns_ parameters.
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
.nodeset v(xreg.xbias.pb)={ns_pb} v(xreg.xbias.nb)={ns_nb} v(xreg.xbias.rs)={ns_rs}
+ v(xreg.xbias.su)={ns_su} v(xreg.xbias.et)={ns_et} v(xreg.xbias.st)={ns_st}
+ v(xreg.xbias.bg)={ns_bg} v(xreg.xbias.enb)={ns_enb} v(xreg.xbias.n1)={ns_n1}
+ v(xreg.en)={ns_en} v(xreg.xbias.h)={ns_h} v(xreg.xbias.a)={ns_a} v(xreg.xbias.b)={ns_b}
+ v(xreg.xbias.eb)={ns_eb}
+ v(VOUT)={ns_vout} v(xreg.xldo.g)={ns_g} v(xreg.xldo.tail)={ns_tail}
+ v(xreg.xldo.d1)={ns_d1} v(xreg.xldo.fb)={ns_fb} v(xreg.xldo.ps)={ns_ps}
.save v(VSTORE) v(VOUT) v(xreg.en) v(xreg.xbias.pb) v(xreg.xbias.nb) v(xreg.xbias.rs)
.save v(xreg.xbias.su) v(xreg.xbias.et) v(xreg.xbias.st) v(xreg.xbias.bg) v(xreg.xbias.enb)
.save v(xreg.xbias.n1) v(xreg.xbias.h) v(xreg.xbias.a) v(xreg.xbias.b) v(xreg.xbias.eb)
.save v(xreg.xldo.g)
.save v(xreg.xldo.tail) v(xreg.xldo.d1) v(xreg.xldo.fb) v(xreg.xldo.ps)
* The operating points start from a partial nodeset (the bias, EN and the LDO), and at a
* 3.3 V store the default 100 iterations ran out before the trim select's latches settled.
.option itl1=2000
.csparam vtop_c={vtop} tdown_c={tdown}
