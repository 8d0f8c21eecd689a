* Worst-order case for benches/ref.spice's drift: as linear_ref.spice but VREFI rises 0.3 mV
* for each kelvin below 27 C and 0.1 mV for each kelvin above, so the 0 C change (+0.8104%)
* is larger than the 70 C one (+0.4302%) and the bench must print the 0 C one.
.subckt aloteg_ref VSTORE VSS VREFI REFOK T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
bref VREFI VSS v = 0.962 + 0.0025*(16*(1 - v(T4)/v(VSTORE)) + 8*v(T3)/v(VSTORE)
+ + 4*v(T2)/v(VSTORE) + 2*v(T1)/v(VSTORE) + v(T0)/v(VSTORE))
+ + 1e-3*(v(VSTORE) - 2.5) + 3e-4*max(27 - temper, 0) + 1e-4*max(temper - 27, 0)
bok REFOK VSS v = v(VSTORE)
rld VSTORE VSS 100meg
rnb nb VSS 1meg
.ends aloteg_ref
