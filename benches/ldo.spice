ldo: the LDO core alone at the mid code, VOUT's error before trim
.include $ROOT/benches/board.spice
.param vdd=2.5 iload=0

* store held by the tester, reference and output from the board
xhold VSTORE 0 board_hold vset={vdd}
xref  VREF 0 board_vref
xout  VOUT 0 board_out
xload VOUT 0 board_load

* bias: 20 nA from a source of 1 Gohm, as the bias cell's PMOS output would give it
Iib 0 IB dc 20n pwl(0 0 1u 20n)
Rib IB 0 1G
Cib IB 0 20f

* EN high and the mid code (n = 16: T4 high, T0..T3 low) at the store's level, each
* through 1 kohm into the wiring's 15 fF
Vhi hi 0 dc {vdd} pwl(0 0 1u {vdd})
Ren hi EN 1k
Cen EN 0 30f
Rt4 hi T4 1k
Rb0 hi TB0 1k
Rb1 hi TB1 1k
Rb2 hi TB2 1k
Rb3 hi TB3 1k
Rt0 T0 0 1k
Rt1 T1 0 1k
Rt2 T2 0 1k
Rt3 T3 0 1k
Rb4 TB4 0 1k
Ct0 T0 0 15f
Ct1 T1 0 15f
Ct2 T2 0 15f
Ct3 T3 0 15f
Ct4 T4 0 15f
Cb0 TB0 0 15f
Cb1 TB1 0 15f
Cb2 TB2 0 15f
Cb3 TB3 0 15f
Cb4 TB4 0 15f

xdut VSTORE VOUT VREF IB EN T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 0 FB aloteg_ldo

.csparam vddc={vdd}
.control
set num_threads=1
op
let vout_v = v(VOUT)
let fb_err_mv = (v(FB) - v(VREF)) * 1000
let en_v = v(EN)
print vout_v fb_err_mv en_v
* The figure stands only for a regulating loop: EN at the store, FB on VREF and the pass
* gate below the store. A failed or false operating point prints no figure.
if (en_v > 0.9*vddc) & (abs(fb_err_mv) < 50) & (v(xdut.g) < vddc - 0.2)
  let untrimmed_err_pct = abs(vout_v - 1.2) / 1.2 * 100
  print untrimmed_err_pct
else
  echo "ldo: loop not regulating, no figure"
end
.endc
.end
