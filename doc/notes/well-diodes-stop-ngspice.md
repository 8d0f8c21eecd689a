# The kit's well diodes stop ngspice

D1 was first an NMOS in an isolated p-well with the kit's `diode_pw2dn` and `diode_ps2dn`
instanced. Under the sign-off's micron scale their series resistance comes out near
3e-12 ohm, and any change of voltage across one ends the transient with "timestep too
small", even a lone diode on a 2 V, 1 us ramp. Neither abstol nor the integration method
helped.

D1 is now a diode-connected PMOS whose n-well is held at the higher of X and OUT by two
small PMOS switches, which is the bulk-switch option the plan allows for D1's well. Its
forward p+ to n-well current is what `d1_well_pct` counts as lost. The isolated-p-well D1
stays open until the kit's diodes simulate here (listed in signoff/pending).
