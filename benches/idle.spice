* idle: store current of the regulator, and of the whole macro, no load, from a transient
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.include $ROOT/cells/aloteg.spice
.include $ROOT/benches/instore.spice
* the VREF pin's mode: the host's VREF on both, REFSEL open on both (held low inside)
xvref VREF VSS board_vref
xmref mref VSS board_vref
.include $ROOT/benches/idle_run.spice
.end
