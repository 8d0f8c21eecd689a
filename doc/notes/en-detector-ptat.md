# EN detector on one PMOS Vsg and a PTAT I R

EN fell at 1.55 to 1.92 V over the corners because its threshold held two MOS thresholds
and little PTAT. The detector now runs a chain (a PMOS diode and RD, plus RH while EN is
low) from the store into a copy of the core's NMOS, mirrors the chain at 5/8 against half
the core current, and trips once the chain carries 0.8 of the core current, at
Vsg + 0.8 I RD. The PTAT I R (about 1 V) offsets the PMOS's fall with temperature and
corner: EN falls at 1.883 / 1.867 / 1.915 V and rises at 2.165 / 2.106 / 2.252 V (tt /
ss_cold / ff_hot, startup bench, schematic). RD and RH take about 93 mm of 0.35 um poly,
and the detector draws up to 28 nA.

A 10 us store ramp lifts EN near 1.5 to 1.6 V: the chain's displacement current trips the
detector and bias-good is already high on so fast a ramp. Harvest-speed ramps are not
affected, and bias_startup passes at 10 us. The operating point of the startup bench did
not converge at 3.3 V with the real clamp on IB_CLP, so that bench gives the clamp's
nodes a nodeset scaled with the store.
