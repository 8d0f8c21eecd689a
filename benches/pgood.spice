* pgood: power good on the macro's regulator, its trips against the rail's settled value, its low states and its current
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
* the VREF pin's mode: the host's VREF, REFSEL open (held low inside)
xvref VREF VSS board_vref
.include $ROOT/benches/pgood_run.spice
.end
