ref: the on-macro reference VREFI, untrimmed and trimmed at 27 C, its drift, line, current and start
* The reference alone on the board's 22 nF store, held at {vdd} through 10 ohm like the
* tester's supply; its trim bits follow the store, as the trim select's level shifters give
* them. The search picks the code whose VREFI at 27 C is nearest 1.0 V, as the tester's SAR
* does through the rail.
.include $ROOT/benches/board.spice
.param vdd=2.5 tramp=1m
vst sp 0 dc {vdd} pwl(0 0 10n 0 {10n+tramp} {vdd})
rsup sp VSTORE 10
xstore VSTORE 0 board_store
* trim bits: level shifters' outputs follow the store (gain 1 high, 0 low); the middle code
* is T4 alone
et4 T4 0 VSTORE 0 1
et3 T3 0 VSTORE 0 0
et2 T2 0 VSTORE 0 0
et1 T1 0 VSTORE 0 0
et0 T0 0 VSTORE 0 0
etb4 TB4 0 VSTORE 0 0
etb3 TB3 0 VSTORE 0 1
etb2 TB2 0 VSTORE 0 1
etb1 TB1 0 VSTORE 0 1
etb0 TB0 0 VSTORE 0 1
xref VSTORE 0 VREFI REFOK T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 aloteg_ref
* the select's gates and wiring on VREFI
cw VREFI 0 50f
* the core running (the dc sweep of the line starts from an operating point)
.nodeset v(xref.nb)=0.6

.csparam vddc={vdd} tstopc={5*tramp+5m}
.control
set num_threads=1
* untrimmed: the middle code at 27 C
option temp=27
op
let vrefi_untrimmed_v = v(vrefi)
let vrefi_current_na = -1e9*i(vst)
print vrefi_untrimmed_v
print vrefi_current_na

* the trim search over the 32 codes at 27 C (code n: bit 4 inverted, as the trim select's
* mid code with all pins low); the search's values live in the const plot, which every op
* leaves in place
setplot const
let best = 1
let code = 0
let n = 0
let r = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let a0 = 0
let a1 = 0
let v27 = 0
let v0 = 0
let v70 = 0
let vset = 0
while const.n < 32
  let const.b4 = 1 - floor(const.n/16)
  let const.r = const.n - 16*floor(const.n/16)
  let const.b3 = floor(const.r/8)
  let const.r = const.r - 8*const.b3
  let const.b2 = floor(const.r/4)
  let const.r = const.r - 4*const.b2
  let const.b1 = floor(const.r/2)
  let const.b0 = const.r - 2*const.b1
  let const.a1 = const.b4
  alter et4 gain = $&const.a1
  let const.a0 = 1 - const.b4
  alter etb4 gain = $&const.a0
  let const.a1 = const.b3
  alter et3 gain = $&const.a1
  let const.a0 = 1 - const.b3
  alter etb3 gain = $&const.a0
  let const.a1 = const.b2
  alter et2 gain = $&const.a1
  let const.a0 = 1 - const.b2
  alter etb2 gain = $&const.a0
  let const.a1 = const.b1
  alter et1 gain = $&const.a1
  let const.a0 = 1 - const.b1
  alter etb1 gain = $&const.a0
  let const.a1 = const.b0
  alter et0 gain = $&const.a1
  let const.a0 = 1 - const.b0
  alter etb0 gain = $&const.a0
  op
  if abs(v(vrefi) - 1.0) < const.best
    let const.best = abs(v(vrefi) - 1.0)
    let const.code = const.n
  end
  let const.n = const.n + 1
end
* apply the chosen code
let const.b4 = 1 - floor(const.code/16)
let const.r = const.code - 16*floor(const.code/16)
let const.b3 = floor(const.r/8)
let const.r = const.r - 8*const.b3
let const.b2 = floor(const.r/4)
let const.r = const.r - 4*const.b2
let const.b1 = floor(const.r/2)
let const.b0 = const.r - 2*const.b1
let const.a1 = const.b4
alter et4 gain = $&const.a1
let const.a0 = 1 - const.b4
alter etb4 gain = $&const.a0
let const.a1 = const.b3
alter et3 gain = $&const.a1
let const.a0 = 1 - const.b3
alter etb3 gain = $&const.a0
let const.a1 = const.b2
alter et2 gain = $&const.a1
let const.a0 = 1 - const.b2
alter etb2 gain = $&const.a0
let const.a1 = const.b1
alter et1 gain = $&const.a1
let const.a0 = 1 - const.b1
alter etb1 gain = $&const.a0
let const.a1 = const.b0
alter et0 gain = $&const.a1
let const.a0 = 1 - const.b0
alter etb0 gain = $&const.a0
op
let const.v27 = v(vrefi)
let vrefi_trimmed_err_pct = 100*(const.v27 - 1.0)
let vrefi_code = const.code
print vrefi_code
print vrefi_trimmed_err_pct

* drift after trim: 0 C and 70 C against 27 C
option temp=0
op
let const.v0 = v(vrefi)
option temp=70
op
let const.v70 = v(vrefi)
let d0 = 100*(const.v0 - const.v27)/const.v27
let d70 = 100*(const.v70 - const.v27)/const.v27
let vrefi_drift_pct = d0
if abs(d70) > abs(d0)
  let vrefi_drift_pct = d70
end
let vrefi_d0_pct = d0
let vrefi_d70_pct = d70
print vrefi_d0_pct
print vrefi_d70_pct
print vrefi_drift_pct

* line after trim at 27 C: the store from 1.75 to 3.3 V
option temp=27
dc vst 1.75 3.3 0.05
let vrefi_line_pct = 100*(vecmax(v(vrefi)) - vecmin(v(vrefi)))/const.v27
print vrefi_line_pct

* start at the corner's temperature on the middle code: the store ramps from 0 to {vdd}
* over {tramp}; VREFI within 1% of its settled value, and REFOK high, by the end
reset
op
let const.vset = v(vrefi)
tran 2u $&tstopc 0 20u
meas tran vend find v(vrefi) at=$&tstopc
meas tran okend find v(refok) at=$&tstopc
let vrefi_startup_err_pct = 100*abs(vend - const.vset)/const.vset
if okend < 0.5*vddc
  echo "ref: REFOK low at the end of the start"
else
  print vrefi_startup_err_pct
end
.endc
.end
