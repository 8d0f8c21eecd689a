* pgoodsr: power good on the macro's regulator in the self-referenced mode, its trips against the rail's settled value, its low states
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
* REFSEL strapped to VSTORE and the VREF pin open (1 Mohm of pad leakage, 1 pF); the strap's
* current is i(vstrap)
Rvref VREF VSS 1meg
Cvref VREF VSS 1p
vstrap VSTORE REFSEL 0
.include $ROOT/benches/pgood_run.spice
.end
