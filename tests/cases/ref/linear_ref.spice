* Known answer for benches/ref.spice: an ideal reference whose VREFI is 0.962 V plus 2.5 mV
* for each step of the pin code n (n = 16 (1 - b4) + 8 b3 + 4 b2 + 2 b1 + b0, the trim
* select's coding, so the middle code T4 alone is n = 0), plus 1 mV per volt of store above
* 2.5 V, less 0.2 mV/K above and below 27 C; 100 Mohm from the store; REFOK at the store.
* At 27 C and 2.5 V: untrimmed 0.962 V, nearest code n = 15 (0.9995 V, -0.05%), drift at
* 70 C -0.8604% against 0 C +0.5403% (the bench must print the 70 C one), line 1.55 mV over
* 1.75 to 3.3 V (0.15508%), current 25 nA, start error 0.
.subckt aloteg_ref VSTORE VSS VREFI REFOK T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
bref VREFI VSS v = 0.962 + 0.0025*(16*(1 - v(T4)/v(VSTORE)) + 8*v(T3)/v(VSTORE)
+ + 4*v(T2)/v(VSTORE) + 2*v(T1)/v(VSTORE) + v(T0)/v(VSTORE))
+ + 1e-3*(v(VSTORE) - 2.5) - 2e-4*(temper - 27)
bok REFOK VSS v = v(VSTORE)
rld VSTORE VSS 100meg
rnb nb VSS 1meg
.ends aloteg_ref
