clampsr: the clamp at 250 uA and at its knee on the macro's own VREFI, trimmed, REFSEL at VSTORE
.include $ROOT/benches/board.spice
.include $ROOT/benches/clamp_parts.spice
.param ishunt=250e-6

* As benches/clamp.spice, but each clamp's reference is the macro's VREFI through the
* reference select with REFSEL strapped to its store: aloteg_ref powered through the
* select's switch, VREFI through the select's transmission gate into the clamp's VREF. The
* trim bits stand for the trim select's outputs (VCVS of the store, gain 1 or 0). Cases A
* and C are trimmed as the tester trims the macro: at 27 C, the code whose VREFI is nearest
* 1.0 V (benches/ref.spice's rule); then they run at the corner's temperature. The store's
* ramp from rest is benches/clamp_ramp_selfref.spice.

* The references of A and C run from a 3.3 V supply of their own rather than from the
* current-fed stores (3.28 and 3.5 V): VREFI moves 0.16% over 1.75 to 3.3 V, and on the
* current-fed store the operating points of the trim search landed with the reference in its
* zero state in about one of four ops at ff_hot.
vsref sref 0 dc 3.3

* A: store fed with {ishunt}; VPROBE is the only path from the store to the clamp
ifeed 0 sta dc {ishunt}
rfeed sta 0 1g
xsta  sta 0 board_store
vprobe sta pa dc 0 ac 1
xcla  pa 0 iba vra aloteg_clamp
cw_a  pa 0 60f
xhbi  sh 0 board_hold vset=3.3
xbia  sh 0 iba clamp_bias
xra   sref 0 vra ta0 ta1 ta2 ta3 ta4 tba0 tba1 tba2 tba3 tba4 clamp_ref
eta0 ta0 0 sref 0 0
eta1 ta1 0 sref 0 0
eta2 ta2 0 sref 0 0
eta3 ta3 0 sref 0 0
eta4 ta4 0 sref 0 1
etba0 tba0 0 sref 0 1
etba1 tba1 0 sref 0 1
etba2 tba2 0 sref 0 1
etba3 tba3 0 sref 0 1
etba4 tba4 0 sref 0 0

* C: store fed with 1 uA for the knee, as A
ifeedc 0 stc dc 1u
rfeedc stc 0 1g
xstc  stc 0 board_store
vamc  stc pc 0
xclc  pc 0 ibc vrc aloteg_clamp
cw_c  pc 0 60f
xbic  sh 0 ibc clamp_bias
xrc   sref 0 vrc tc0 tc1 tc2 tc3 tc4 tbc0 tbc1 tbc2 tbc3 tbc4 clamp_ref
etc0 tc0 0 sref 0 0
etc1 tc1 0 sref 0 0
etc2 tc2 0 sref 0 0
etc3 tc3 0 sref 0 0
etc4 tc4 0 sref 0 1
etbc0 tbc0 0 sref 0 1
etbc1 tbc1 0 sref 0 1
etbc2 tbc2 0 sref 0 1
etbc3 tbc3 0 sref 0 1
etbc4 tbc4 0 sref 0 0

* on-state guesses: cores running, clamps near their knee
.nodeset v(xbia.xbias.pb)=2.38 v(xbia.xbias.nb)=0.67 v(xbia.xbias.rs)=0.085 v(xbia.xbias.su)=0
+ v(xbic.xbias.pb)=2.38 v(xbic.xbias.nb)=0.67 v(xbic.xbias.rs)=0.085 v(xbic.xbias.su)=0
* the references running: core near 4.5 nA (rs 77 mV)
.nodeset v(xra.xref.nb)=0.6 v(xrc.xref.nb)=0.6 v(xra.vrefi)=1.0 v(xrc.vrefi)=1.0
+ v(xra.xref.su)=0 v(xrc.xref.su)=0 v(xra.xref.rs)=0.077 v(xrc.xref.rs)=0.077
+ v(xra.xref.md)=0.35 v(xrc.xref.md)=0.35
.nodeset v(xcla.tap)=1.13 v(xcla.d2)=2.27 v(xcla.tp)=0.35 v(xcla.sn)=0.6
+ v(xcla.n1)=2.8 v(xcla.n2)=2.2 v(xcla.n3)=1.6
+ v(xcla.m1)=2.2 v(xcla.m2)=2.7 v(xcla.pr)=2.4
.nodeset v(xclc.tap)=1.09 v(xclc.d2)=2.18 v(xclc.tp)=0.35 v(xclc.sn)=0.5
+ v(xclc.n1)=2.7 v(xclc.n2)=2.1 v(xclc.n3)=1.5
+ v(xclc.m1)=2.1 v(xclc.m2)=2.6 v(xclc.pr)=2.3

.save v(sta) v(pa) v(stc) i(vprobe) i(vamc) v(vra) v(vrc) v(xra.vrefi) v(xrc.vrefi)
.save v(xbia.xbias.nb) v(xbic.xbias.nb) v(xra.xref.nb) v(xrc.xref.nb)

.control
set num_threads=1
setplot const
let ma = 0
let mc = 0
let ta = 0
let tc = 0
let pass = 0
let b = 0
let g = 0
let va = 0
let vc = 0
let ok_ref = 1

* The trim at 27 C, per case, in passes of one operating point each. Passes 0 to 4: the
* largest tap index m whose VREFI is at most 1.0 V (binary, MSB first; VREFI rises with m).
* Passes 5 and 6: VREFI at m and at m + 1, whichever is nearer 1.0 V is kept. Pass 7, after
* a reset to the corner's temperature: the kept codes, for the figures.
option temp=27
while const.pass < 8
  if const.pass < 5
    let const.ta = const.ma + 2^(4 - const.pass)
    let const.tc = const.mc + 2^(4 - const.pass)
  end
  if const.pass = 5
    let const.ta = const.ma
    let const.tc = const.mc
  end
  if const.pass = 6
    let const.ta = const.ma + 1 - floor((const.ma + 1)/32)
    let const.tc = const.mc + 1 - floor((const.mc + 1)/32)
  end
  if const.pass = 7
    reset
    let const.ta = const.ma
    let const.tc = const.mc
  end
  let const.b = floor(const.ta/16) - 2*floor(const.ta/32)
  alter eta4 gain = $&const.b
  let const.g = 1 - const.b
  alter etba4 gain = $&const.g
  let const.b = floor(const.ta/8) - 2*floor(const.ta/16)
  alter eta3 gain = $&const.b
  let const.g = 1 - const.b
  alter etba3 gain = $&const.g
  let const.b = floor(const.ta/4) - 2*floor(const.ta/8)
  alter eta2 gain = $&const.b
  let const.g = 1 - const.b
  alter etba2 gain = $&const.g
  let const.b = floor(const.ta/2) - 2*floor(const.ta/4)
  alter eta1 gain = $&const.b
  let const.g = 1 - const.b
  alter etba1 gain = $&const.g
  let const.b = const.ta - 2*floor(const.ta/2)
  alter eta0 gain = $&const.b
  let const.g = 1 - const.b
  alter etba0 gain = $&const.g
  let const.b = floor(const.tc/16) - 2*floor(const.tc/32)
  alter etc4 gain = $&const.b
  let const.g = 1 - const.b
  alter etbc4 gain = $&const.g
  let const.b = floor(const.tc/8) - 2*floor(const.tc/16)
  alter etc3 gain = $&const.b
  let const.g = 1 - const.b
  alter etbc3 gain = $&const.g
  let const.b = floor(const.tc/4) - 2*floor(const.tc/8)
  alter etc2 gain = $&const.b
  let const.g = 1 - const.b
  alter etbc2 gain = $&const.g
  let const.b = floor(const.tc/2) - 2*floor(const.tc/4)
  alter etc1 gain = $&const.b
  let const.g = 1 - const.b
  alter etbc1 gain = $&const.g
  let const.b = const.tc - 2*floor(const.tc/2)
  alter etc0 gain = $&const.b
  let const.g = 1 - const.b
  alter etbc0 gain = $&const.g
  op
  * a reference in its zero state at any pass makes the search, and the figures, void
  if v(xra.xref.nb) < 0.3 | v(xrc.xref.nb) < 0.3
    let const.ok_ref = 0
  end
  if const.pass < 5
    if v(xra.vrefi) <= 1.0
      let const.ma = const.ta
    end
    if v(xrc.vrefi) <= 1.0
      let const.mc = const.tc
    end
  end
  if const.pass = 5
    let const.va = v(xra.vrefi)
    let const.vc = v(xrc.vrefi)
  end
  if const.pass = 6
    if abs(v(xra.vrefi) - 1.0) < abs(const.va - 1.0)
      let const.ma = const.ta
    end
    if abs(v(xrc.vrefi) - 1.0) < abs(const.vc - 1.0)
      let const.mc = const.tc
    end
  end
  let const.pass = const.pass + 1
end
let code_a = const.ma
let code_c = const.mc
let vrefi_a_v = v(xra.vrefi)
let vrefi_c_v = v(xrc.vrefi)
print code_a code_c vrefi_a_v vrefi_c_v
let i_clamp_ua = 1e6*i(vprobe)
let i_knee_ua = 1e6*i(vamc)
print i_clamp_ua
print i_knee_ua
* a bias or a reference in its zero state gives no figure
if const.ok_ref < 1
  echo "clampsr: a reference was in its zero state in the trim search or the figures' run"
end
set ok_a = 0
if v(xbia.xbias.nb) > 0.5 & const.ok_ref > 0
  set ok_a = 1
  let v_clamp_v = v(sta)
  print v_clamp_v
end
if v(xbic.xbias.nb) > 0.5 & const.ok_ref > 0
  let v_knee_v = v(stc)
  print v_knee_v
end

* the loop's phase margin on VREFI, printed (the clamp_phase_margin row runs in the VREF
* pin's mode): VREFI sits behind some 50 Mohm, so the pair's gate is not an AC ground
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
  echo "clampsr: no loop crossover found"
end

.endc
.end
