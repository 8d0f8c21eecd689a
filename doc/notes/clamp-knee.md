# Store clamp: soft knee, then the corners

With a 500x shunt mirror the store reached 3.64 V at 250 uA (clamp bench, tt). A 2000x
mirror with a W 40 um sense stack gives 3.35 V, and the phase margin stays above 83
degrees at 1, 50 and 250 uA.

The knee is three PMOS thresholds plus the shunt's Vgs, which moves about 1.1 V from
ss_cold to ff_hot: 3.72 V at 250 uA at ss_cold, and 377 nA of leakage at a 2.0 V store at
ff_hot. Sizing cannot fix that. The knee needs a reference that holds over the corners,
for example a ratio against the bias's own PTAT and Vgs terms as the EN detector uses.
