pgood_cell: power good alone on an ideal feedback (FB = VOUT / 1.2), its trips, its low states and its current
* The cell alone: VOUT is a source that a test sequence moves, and FB is VOUT through the
* ladder's ratio at 1.2 V, without the LDO's offset. The macro's rows (pgood_rise and so on)
* need the LDO's own feedback and run on another bench; this one prints the cell's own trips.
.include $ROOT/benches/board.spice
.param vdd=2.5
vst VSTORE 0 dc {vdd}
xvref VREF 0 board_vref
* NB from a bias block on the same store into a copy of the LDO's bias diode MNB (5/4), as
* in the macro
xbias VSTORE 0 ib ibc ibl en_bias aloteg_bias
xdb   ib ib 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xdl   ibl ibl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xdc   ibc ibc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
.nodeset v(xbias.pb)={vdd-0.9} v(xbias.nb)=0.67 v(xbias.rs)=0.085 v(xbias.su)=0

* the sequence: EN low while VOUT rises from 0 to 1.0 V (0 to 2 ms); EN high, VOUT down to
* 0.3 V and back to 1.0 V (2 to 4 ms); VOUT up to 1.2 V over 10 ms (the rise), held, down
* to 1.08 V over 10 ms (the fall), back to 1.2 V; EN falls at 28 ms with VOUT held (a
* brown-out of the store), and PGOOD is read low from 29 ms, since the cell holds it through
* drops of EN shorter than about 0.1 ms
ven EN 0 pwl(0 0 2m 0 2.001m {vdd} 28m {vdd} 28.001m 0)
vout VOUT 0 pwl(0 0 2m 1.0 2.5m 0.3 4m 1.0 14m 1.2 16m 1.2 26m 1.08 27m 1.2)
efb FB 0 VOUT 0 {1/1.2}
vamp VSTORE pst 0
xpg pst VOUT FB VREF EN ib 0 PGOOD aloteg_pgood
* the host's load, and 1 uA forced into PGOOD to show its pull-down's strength
cl PGOOD 0 1p
rl PGOOD 0 10meg
isk 0 PGOOD 1u

.control
set num_threads=1
tran 10u 30m 0 10u
meas tran t_r when v(PGOOD)=0.6 rise=1 from=4m to=16m
meas tran t_f when v(PGOOD)=0.6 fall=1 from=16m to=27m
meas tran v_r find v(VOUT) at=t_r
meas tran v_f find v(VOUT) at=t_f
meas tran low_a max v(PGOOD) from=0 to=2m
meas tran low_b max v(PGOOD) from=2.05m to=4m
meas tran low_c max v(PGOOD) from=29m to=30m
meas tran high_on min v(PGOOD) from=15m to=16m
meas tran i_on avg i(vamp) from=15m to=16m
meas tran i_off avg i(vamp) from=1.5m to=2m
let rise_pct = 100*v_r/1.2
let fall_pct = 100*v_f/1.2
let hyst_pct = rise_pct - fall_pct
let low_max_v = max(low_a, max(low_b, low_c))
let current_na = 1e9*max(abs(i_on), abs(i_off))
print rise_pct
print fall_pct
print hyst_pct
print low_max_v
print current_na
print high_on
.endc
.end
