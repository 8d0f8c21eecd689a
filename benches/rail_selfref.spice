* railsr: the rail in the self-referenced mode, at the mid code and trimmed with the SAR's rule
* REFSEL is strapped to VSTORE and the VREF pin is open, so the LDO and the clamp run on the
* macro's own VREFI; the tester's search, the same as the rail bench's, then trims VREFI and
* the ladder stays at its mid code (architecture 8.3).
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/benches/instore.spice
.param vdd=2.5
* the tester holds the store at 3.3 V for 4 ms before the search, since the LDO's enable
* waits for REFOK (about 1.6 ms after a fast ramp at tt, later at ss_cold: with 2.5 ms, 7 of
* the 40 runs at ss_cold read the rail at a 3.3 V store before it was up)
.param tsettle=4m

* the VREF pin open: the pad's leakage (1 Mohm) and 1 pF
Rvref VREF VSS 1meg
Cvref VREF VSS 1p
* REFSEL strapped to VSTORE on the board; the strap's current is i(vstrap)
vstrap VSTORE REFSEL 0
.include $ROOT/benches/rail_run.spice
.end
