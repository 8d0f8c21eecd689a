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

A third try used the kit's `diode_pw2dn_noresistor` model, which sits in the kit's
parasitics folder but not in its corner library. A lone diode with it, at the micron scale,
ran a 2 V to -0.8 V ramp through 1 kohm to its end (97 uA forward at -0.70 V), so an
isolated p-well D1 could be simulated by including that file in `[spice] include`.

We keep D1 as the PMOS in a switched n-well. It meets R12 at every corner (a well share
near 1e-8 %) and every harvest row, its well switch has no junction to the substrate that
conducts with D1, and the NMOS would bring the vertical PNP that R12 is about back into the
store's path. The plan's NMOS is therefore not built, and the item is no longer listed.
