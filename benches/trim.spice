* trim: the SAR in Icarus against the transistor comparator, trim select and LDO
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.param vdd=2.5 vtest=1.8
* The store comes down to {vdd} from vtop, above EN's rise at every corner, at 1 V/ms, so
* EN is high at the ss_cold store of 2.0 V as it is after a charge in use.
.param vtop=3.0
.param tstart=2.5m tstop=18.6m

* tester: store, VDDT, VTEST, clock, 5 uA on the rail
Vsup sp VSS dc {vtop} pwl(0 0 1u {vtop} 1m {vtop} {1m+(vtop-vdd)*1m} {vdd})
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
xtest VDDT VTEST VSS board_tester
xclk CLK VSS board_clock
xvref VREF VSS board_vref
xout VOUT VSS board_out
* The 5 uA load is 240 kohm, so it draws nothing before the rail is up.
Rtl VOUT VSS 240k
cwload VOUT VSS 5p
VSS VSS 0 0

* reset pulse and start, tester pins with 20 ns edges behind 50 ohm into 2 pF
Vrst rs VSS dc {vtest} pwl(0 {vtest} 50u {vtest} 50.02u 0 100u 0 100.02u {vtest})
Vstt st VSS dc 0 pwl(0 0 {tstart} 0 {tstart+20n} {vtest})
Rrst rs RSTN 50
Rstt st START 50
Crst RSTN VSS 2p
Cstt START VSS 2p

* host fuse bits unblown: their drivers hold them at 0 through 1 kohm
Vfuse fz VSS dc 0
Rf0 fz FUSE0 1k
Rf1 fz FUSE1 1k
Rf2 fz FUSE2 1k
Rf3 fz FUSE3 1k
Rf4 fz FUSE4 1k
Cf0 FUSE0 VSS 1p
Cf1 FUSE1 VSS 1p
Cf2 FUSE2 VSS 1p
Cf3 FUSE3 VSS 1p
Cf4 FUSE4 VSS 1p

* the regulator, with the clamp on its bias output; CMP runs 150 um into the SAR's input
xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
xclp VSTORE VSS ib_clp vrs aloteg_clamp
cwcmp CMP VSS 15f

* SAR (Icarus) and the tester's code sweep after it (benches/trim_cosim.sv); a vector's
* first node is its MSB
aadc [CMP START RSTN CLK] [dcmp dstart drstn dclk] sar_in
.model sar_in adc_bridge(in_low={0.5*vtest} in_high={0.5*vtest} rise_delay=1n fall_delay=1n)
asar [dcmp dstart drstn dclk] [ddone dsweep dt4 dt3 dt2 dt1 dt0] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aloteg_trim_sar"] delay=1n
adac [ddone dsweep dt4 dt3 dt2 dt1 dt0] [DONE SWEEP so4 so3 so2 so1 so0] sar_out
.model sar_out dac_bridge(out_low=0 out_high={vtest} out_undef={0.5*vtest} t_rise=2n t_fall=2n)

* SAR cell drive and routing: 1 kohm into 50 fF of wire and trim select input
Rso0 so0 SAR0 1k
Rso1 so1 SAR1 1k
Rso2 so2 SAR2 1k
Rso3 so3 SAR3 1k
Rso4 so4 SAR4 1k
Cso0 SAR0 VSS 50f
Cso1 SAR1 VSS 50f
Cso2 SAR2 VSS 50f
Cso3 SAR3 VSS 50f
Cso4 SAR4 VSS 50f
Cdone DONE VSS 50f
Csweep SWEEP VSS 50f

* the tester's sweep timing in clock cycles (trim_cosim's HOLD and FIRST) and the period
.param hold=8 first=64 tclk=30.518u

.save v(VOUT) v(VSTORE) v(VDDT) v(CMP) v(DONE) v(xreg.en) v(CLK) v(RSTN) v(START)
+ v(SWEEP) v(SAR0) v(SAR1) v(SAR2) v(SAR3) v(SAR4)

.csparam vddc={vdd} tstopc={tstop} holdc={hold} firstc={first} tclkc={tclk}
.control
set num_threads=1
* Gear: with the default trapezoidal rule the run stalled for minutes at one clock edge
* near 7.5 ms at tt, retrying a single time point over a thousand times
option method=gear
* reltol 1e-3, as the whole-circuit bench: at tt the run took 242 s against 591 s at the
* sign-off's 1e-4 and printed the same codes, VOUT to 1 uV and t_done to 2 ns
option reltol=1e-3
tran 1u $&tstopc 0 2u

let last = length(time) - 1
let vh = 0.5*v(VDDT)[last]
let sar_ok = 1
let sweep_ok = 1

* the SAR's end
let t_done = 0
if v(DONE)[last] > vh
  let j = last
  while v(DONE)[j] > vh
    let j = j - 1
  end
  let t_done = time[j]
else
  let sar_ok = 0
  echo "trim: the SAR never finished"
end
let t_sweep_end = t_done + (holdc + firstc + 32*holdc)*tclkc
if t_sweep_end > time[last]
  let sweep_ok = 0
  echo "trim: the sweep did not finish within the run"
else
  let t_last_code = t_sweep_end - 0.5*holdc*tclkc
  meas tran sweep_flag find v(SWEEP) at=$&t_last_code
  if sweep_flag < vh
    let sweep_ok = 0
    echo "trim: the tester's sweep was not running where it was read"
  end
end
meas tran en_min_v min v(xreg.en) from=1.5m to=$&tstopc
if en_min_v < 0.8*vddc
  let sar_ok = 0
  let sweep_ok = 0
  echo "trim: EN fell during the run"
end

if sar_ok > 0
  * the SAR's code, read half a hold after done, before the sweep takes the pins
  let t_read = t_done + 0.5*holdc*tclkc
  meas tran pin0 find v(SAR0) at=$&t_read
  meas tran pin1 find v(SAR1) at=$&t_read
  meas tran pin2 find v(SAR2) at=$&t_read
  meas tran pin3 find v(SAR3) at=$&t_read
  meas tran pin4 find v(SAR4) at=$&t_read
  let sar_n = 16
  if pin4 > vh
    let sar_n = 0
  end
  if pin3 > vh
    let sar_n = sar_n + 8
  end
  if pin2 > vh
    let sar_n = sar_n + 4
  end
  if pin1 > vh
    let sar_n = sar_n + 2
  end
  if pin0 > vh
    let sar_n = sar_n + 1
  end
  let t_done_ms = 1000*t_done
  print t_done_ms
  print sar_n
end

if sweep_ok > 0
  * each code's VOUT at the end of its hold, and half a hold earlier to check settling
  let vout_code = vector(32)
  let settle = 0
  let n = 0
  while n < 32
    let t_end = t_done + (holdc + firstc + n*holdc)*tclkc - 1u
    let t_mid = t_end - 0.5*holdc*tclkc
    meas tran v_end find v(VOUT) at=$&t_end
    meas tran v_mid find v(VOUT) at=$&t_mid
    let vout_code[n] = v_end
    if abs(v_end - v_mid) > settle
      let settle = abs(v_end - v_mid)
    end
    let n = n + 1
  end
  let sweep_settle_mv = 1000*settle
  if sweep_settle_mv > 1
    let sweep_ok = 0
    echo "trim: VOUT still moving at the end of a code's hold"
  end
  let sweep_n = 0
  let best = abs(vout_code[0] - 1.2)
  let n = 1
  while n < 32
    if abs(vout_code[n] - 1.2) < best
      let best = abs(vout_code[n] - 1.2)
      let sweep_n = n
    end
    let n = n + 1
  end
  let vout_sweep_v = vout_code[sweep_n]
  if best > 0.096
    let sweep_ok = 0
    echo "trim: no code within 8% of 1.2 V"
  end
  print sweep_settle_mv
  print vout_sweep_v
  if sweep_ok > 0
    print sweep_n
  end
end

if sar_ok > 0
  if sweep_ok > 0
    let code_err = abs(sar_n - sweep_n)
    print code_err
  end
end
.endc
.end
