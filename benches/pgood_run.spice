* Power good's bench on the macro's regulator, shared by benches/pgood.spice (REFSEL open,
* the host's VREF) and benches/pgood_selfref.spice (REFSEL at VSTORE, the VREF pin open).
* The including deck gives the title, the includes, the VREF pin and REFSEL.
.param vdd=2.5 vo=1.2

* The regulator on the tester's supply (the including deck sets the mode), the host's
* load on PGOOD and 1 uA forced into PGOOD while VOUT is below 1.0 V or forced, so that
* every low state is read while its pull-down sinks 1 uA (architecture 8.4); with PGOOD
* high the 1 uA would flow through its pull-up into VOUT, which only the string unloads.
* The store: from rest to 3.3 V in 50 us, held 1 ms while the bias and the rail start, down
* at 1 V/ms to {vdd} or to 2.3 V, and below 2.3 V at 0.1 V/ms (as benches/instore.spice's
* slow part, which keeps EN high at a 2.0 V store), held 1.7 ms before t1 (the rail starts
* about 1.6 ms after the store in the self-referenced mode, when REFOK rises);
* at tb a brown-out: the store falls to 1.6 V over 1 ms while VOUT is held, then stays there
* 2 ms. The low states are read with the store at 1.6 V or above, the lowest store at which
* the macro's references are valid (architecture 8.2): below it no gate driven from the
* store turns on at ss_cold, and PGOOD's pull-down with it.
.param vkn={max(vdd,2.3)} tkn={1m+(3.3-vkn)*1m+1u} tset={tkn+(vkn-vdd)*10m+1u}
.param t1={tset+1.7m} tb={t1+9.7m}
Vsup sp VSS dc {vdd} pwl(0 0 50u 3.3 1m 3.3 {tkn} {vkn} {tset} {vdd} {tb} {vdd} {tb+1m} 1.6)
Rsup sp VSTORE 10
xstore VSTORE VSS board_store
xout VOUT VSS board_out
xuse VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS board_use
VSS VSS 0 0
xreg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg
xclp VSTORE VSS ib_clp vrs aloteg_clamp
xpgl PGOOD VSS board_pgood
Bsk VSS PGOOD I = 1u*max(v(sw), 0.5*(1 - tanh((v(VOUT) - 1.0)/10m)))

* VOUT forced from t1 on through a switch, from a source that starts at the rail's settled
* value: the run pauses just before t1, reads VOUT and sets Vho to it. Then (ms after t1):
* 0.2 to 3.2 down to 90% (the fall), 3.4 to 6.4 back to 100% (the rise), 6.9 to 7.9 down
* to 0.3 V, 8.2 to 9.2 back to 1.0 V with EN high, then held at the settled value through
* the brown-out. 100 ohm overpowers the LDO, whose pass device gives some 70 uA at most
* through its degeneration.
Vho ho VSS dc 1.2
* fac scales the settled value for the trips; between 6.9 and 9.7 ms sel hands over to wt
* (the settled value's weight) and ab (absolute volts), which run it down to 0.3 V and back
Vfac fac VSS dc 1 pwl(0 1 {t1+0.2m} 1 {t1+3.2m} 0.9 {t1+3.4m} 0.9 {t1+6.4m} 1)
Vsel sel VSS dc 0 pwl(0 0 {t1+6.9m} 0 {t1+6.9m+1n} 1 {t1+9.7m} 1 {t1+9.7m+1n} 0)
Vwt wt VSS dc 1 pwl(0 1 {t1+6.9m} 1 {t1+7.9m} 0 {t1+9.2m} 0 {t1+9.7m} 1)
Vab ab VSS dc 0 pwl(0 0 {t1+6.9m} 0 {t1+7.9m} 0.3 {t1+8.2m} 0.3 {t1+9.2m} 1.0 {t1+9.7m} 0)
Bfo fo VSS V = v(ho)*(v(fac)*(1-v(sel)) + v(wt)*v(sel)) + v(ab)*v(sel)
Vsw sw VSS dc 0 pwl(0 0 {t1} 0 {t1+1u} 1)
Sfo fo VOUT sw VSS swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e12

* reltol 1e-3, as the whole-circuit bench, for the 60 runs of both modes: at tt the nominal
* run took 20 s against 29 s at the sign-off's 1e-4, and its trips moved 0.02% of the rail
.option reltol=1e-3
.save v(VSTORE) v(VOUT) v(PGOOD) v(xreg.enl) v(xreg.en) v(vrs) v(xreg.fb)
.save @m.xreg.xpg.xmt.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xreg.xpg.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id]
.csparam t1c={t1} tbc={tb} vddc={vdd}
.control
set num_threads=1
* from rest; pause just before t1 for the rail's settled value
let tpause = t1c - 10u
let tstop = tbc + 3m
stop when time > $&tpause
tran 2u $&tstop 0 10u uic
let k = length(time) - 1
let vo_set = v(VOUT)[k]
let en_t1 = v(xreg.enl)[k]
print vo_set
alter vho dc = $&vo_set
delete all
resume
* the rise from 0: low from the store's passing 1.6 V until VOUT first passes 1.0 V
meas tran t_st16 when v(VSTORE)=1.6 rise=1
meas tran t_1v0 when v(VOUT)=1.0 rise=1
meas tran low_a max v(PGOOD) from=$&t_st16 to=$&t_1v0
* the trips
let tfa = t1c + 0.2m
let tfb = t1c + 3.4m
let tra = t1c + 3.4m
let trb = t1c + 6.4m
meas tran t_fall when v(PGOOD)=0.6 fall=1 from=$&tfa to=$&tfb
meas tran t_rise when v(PGOOD)=0.6 rise=1 from=$&tra to=$&trb
meas tran v_fall find v(VOUT) at=$&t_fall
meas tran v_rise find v(VOUT) at=$&t_rise
* low with VOUT between 0.3 and 1.0 V and EN high
let tba = t1c + 6.4m
let tbb = t1c + 9.7m
meas tran t_b0 when v(VOUT)=1.0 fall=1 from=$&tba to=$&tbb
meas tran t_b1 when v(VOUT)=1.0 rise=1 from=$&tba to=$&tbb
meas tran low_b max v(PGOOD) from=$&t_b0 to=$&t_b1
meas tran en_b min v(xreg.enl) from=$&t_b0 to=$&t_b1
* the brown-out: low from 1 ms after EN has fallen (power good holds through drops of EN
* shorter than about 0.1 ms) to the end, the store down at 1.6 V
let tcb = tbc + 3m
meas tran t_c when v(xreg.enl)=0.6 fall=1 from=$&tbc to=$&tcb
let t_c1 = t_c + 1m
meas tran low_c max v(PGOOD) from=$&t_c1 to=$&tcb
* the cell's store current: its tail and the EN hold's discharge, its only DC paths from the
* store (its gates are static), over the 0.5 ms before t1 with the rail good
let tia = t1c - 0.5m
meas tran i_tail avg @m.xreg.xpg.xmt.msky130_fd_pr__nfet_g5v0d10v5[id] from=$&tia to=$&tpause
meas tran i_hold avg @m.xreg.xpg.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id] from=$&tia to=$&tpause
if en_t1 < 0.8*vddc
  echo "pgood: EN low at the end of the start"
else
  let rise_pct = 100*v_rise/vo_set
  let fall_pct = 100*v_fall/vo_set
  let hyst_pct = rise_pct - fall_pct
  print rise_pct
  print fall_pct
  print hyst_pct
  if en_b < 0.8*vddc
    echo "pgood: EN fell while VOUT was forced to 0.3 V"
  else
    let low_max_v = max(max(low_a, low_b), low_c)
    print low_max_v
  end
  let current_na = 1e9*(i_tail + i_hold)
  print current_na
end
.endc
