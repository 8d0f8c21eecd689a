aloteg whole circuit from rest at {emf}, store starting at {store0}, self-referenced
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg.spice
.include $ROOT/cells/aloteg_reg.spice
* REFSEL strapped to VSTORE and the VREF pin open (1 Mohm of pad leakage to VSS, 1 pF): the
* macro starts on its own VREFI, on the mid code (the host's fuses are unpowered until the
* rail is up). The strap's current is i(vstrap).
Rvref VREF 0 1meg
Cvref VREF 0 1p
vstrap VSTORE refsel 0
.include $ROOT/benches/system_run.spice
.end
