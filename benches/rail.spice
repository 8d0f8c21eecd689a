* rail: VOUT at the mid code and at the code trimmed with the SAR's rule, one mismatch sample
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/benches/instore.spice
.param vdd=2.5

* the VREF pin's mode: the host's VREF, REFSEL open (held low inside)
xvref VREF VSS board_vref
.include $ROOT/benches/rail_run.spice
.end
