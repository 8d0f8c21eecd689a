clamp: store clamp voltage, leakage and loop phase margin
.include $ROOT/benches/board.spice
.param ishunt=250e-6

* store fed with {ishunt}
* The harvest is a current source; 1 Gohm stands for its output resistance. VPROBE is the
* only path from the store to the clamp, so the loop gain is -v(sta)/v(pa).
ifeed 0 sta dc {ishunt}
rfeed sta 0 1g
xsta  sta 0 board_store
vprobe sta pa dc 0 ac 1
xcla  pa 0 iba aloteg_clamp
* IB from the store through 135 Mohm (about 20 nA at 3.3 V) stands in for the bias's IB_CLP,
* because an operating point can leave the beta multiplier in its zero state.
rba   pa iba 135meg
cw_a  pa 0 60f

* store held at 2.0 V for the leakage
xhold stb 0 board_hold vset=2.0
vamm  stb pb 0
xclb  pb 0 ibb aloteg_clamp
rbb   stb ibb 135meg
cw_b  pb 0 60f

.control
set num_threads=1
op
let vcl = v(sta)
let ilk = i(vamm)
echo "v_clamp_v = $&vcl"
let i_leak_na = ilk*1e9
echo "i_leak_na = $&i_leak_na"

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
if fc > 0 & phc > -1000
  let pm_deg = 180 + phc
  let fc_khz = fc*1e-3
  echo "pm_deg = $&pm_deg"
  echo "fc_khz = $&fc_khz"
else
  echo "clamp: no loop crossover found"
end
.endc
.end
