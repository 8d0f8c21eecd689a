offset: the trim comparator's input offset near 1.2 V, a slow ramp of INP up and down
.include $ROOT/benches/board.spice
.param vtest=1.8
* INP sweeps 1.2 V +- {span} up over {tramp}, holds, and comes back down over {tramp}
.param span=10m tramp=4m
.param t1=0.5m t2={0.5m+tramp} t3={1m+tramp} t4={1m+2*tramp}

* tester: VDDT at the corner's supply and VTEST 1.2 V through 1 kohm
xtest VDDT VTEST 0 board_tester

* VOUT's side: the LDO's output impedance is small against 10 kohm, and its 47 nF is
* left out so that the ramp reaches INP at once
Vinp ip 0 dc 1.19 pwl(0 {1.2-span} {t1} {1.2-span} {t2} {1.2+span} {t3} {1.2+span} {t4} {1.2-span})
Rinp ip INP 10k
Cinp INP 0 40f

* bias: 20 nA from a source of 1 Gohm, as the bias cell's PMOS output gives it
Iib 0 IB dc 20n pwl(0 0 1u 20n)
Rib IB 0 1G
Cib IB 0 20f

xcmp VDDT INP VTEST CMP IB 0 aloteg_trimcmp
* CMP runs 150 um into the SAR's input
cwcmp CMP 0 15f
csar  CMP 0 2f

.save v(INP) v(VTEST) v(CMP) v(VDDT)
.csparam t1={t1} t2={t2} t3={t3} t4={t4} vhalf={0.5*vtest}
.control
set num_threads=1
tran 1u $&t4 0 5u

* trips as CMP crosses half of VDDT, rising on the way up and falling on the way down;
* their mean cancels the comparator's delay and any hysteresis
let vup = -1
let vdn = -1
meas tran tup when v(CMP)=$&vhalf rise=1 from=$&t1 to=$&t3
meas tran tdn when v(CMP)=$&vhalf fall=1 from=$&t3 to=$&t4
meas tran vinn avg v(VTEST) from=$&t1 to=$&t4
if tup > 0 & tdn > 0
  meas tran vup find v(INP) at=$&tup
  meas tran vdn find v(INP) at=$&tdn
end
if vup > 0 & vdn > 0
  let offset_mv = 1e3*(0.5*(vup + vdn) - vinn)
  let hysteresis_mv = 1e3*(vup - vdn)
  print offset_mv
  print hysteresis_mv
else
  echo "offset: CMP did not trip both ways within the ramp"
end
.endc
.end
