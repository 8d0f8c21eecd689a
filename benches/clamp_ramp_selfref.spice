clamprsr: the clamp's current on the store's ramp from rest, on the macro's own VREFI, REFSEL at VSTORE
.include $ROOT/benches/board.spice
.include $ROOT/benches/clamp_parts.spice
.param tramp=5m

* As case D of benches/clamp.spice, but the clamp's reference is the macro's VREFI through
* the reference select with REFSEL strapped to the store, on the mid code (the fuses are
* read only once the rail is up). Its own deck, so that the mismatch samples of
* benches/clamp_selfref.spice do not rerun it.

* D: from rest, the harvest charges the store from 0 to about 2.1 V over {tramp}, as in
* benches/clamp.spice, with the clamp on VREFI at the mid code; the feed carries the bias's
* and the reference's 0.2 uA on top
.param iramp={2.1*22n/tramp + 0.2u}
isd   0 std dc 0 pwl(0 0 1u {iramp} {tramp} {iramp} {tramp+100u} 0)
rsd   std 0 1g
xstd  std 0 board_store
vamd  std pd 0
xcld  pd 0 ibd vrd aloteg_clamp
cw_d  pd 0 60f
xbid  std 0 ibd clamp_bias
xrd   std 0 vrd td0 td1 td2 td3 td4 tbd0 tbd1 tbd2 tbd3 tbd4 clamp_ref
etd0 td0 0 std 0 0
etd1 td1 0 std 0 0
etd2 td2 0 std 0 0
etd3 td3 0 std 0 0
etd4 td4 0 std 0 1
etbd0 tbd0 0 std 0 1
etbd1 tbd1 0 std 0 1
etbd2 tbd2 0 std 0 1
etbd3 tbd3 0 std 0 1
etbd4 tbd4 0 std 0 0

.save v(std) i(vamd) v(xbid.xbias.nb) v(xrd.xref.nb)

.csparam tendc={tramp+1m}
.control
set num_threads=1
* the ramp from rest at the corner's temperature, Gear as in benches/clamp.spice; the
* clamp's current as its charge over each 5 us
option method=gear
tran 5u $&tendc 0 20u
meas tran v_ramp_top_v max v(std)
meas tran nb_d find v(xbid.xbias.nb) at=$&tendc
meas tran nr_d find v(xrd.xref.nb) at=$&tendc
* both the bias and the reference must have started, or the case proves nothing
set ok_d = 0
if nb_d > 0.5 & nr_d > 0.3
  set ok_d = 1
  print v_ramp_top_v
end
let q = integ(i(vamd))
linearize q
let n = length(q)
let a = (q[1,n-1] - q[0,n-2])/5u
if $ok_d > 0
  let i_ramp_max_na = 1e9*vecmax(a)
  print i_ramp_max_na
else
  echo "clamprsr: the bias or the reference did not start in the ramp"
end
.endc
.end
