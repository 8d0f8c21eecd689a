* idlesr: store current of the regulator, and of the whole macro, no load, REFSEL at VSTORE
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/cells/aloteg.spice
.include $ROOT/benches/instore.spice
* REFSEL strapped to the store and the VREF pins open (1 Mohm of pad leakage, 1 pF) on both
Rvref VREF VSS 1meg
Cvref VREF VSS 1p
Rmref mref VSS 1meg
Cmref mref VSS 1p
vstrap VSTORE REFSEL 0
vmstrap mstore mrefsel 0
.include $ROOT/benches/idle_run.spice
.end
