aloteg whole circuit from rest at {emf}, store starting at {store0}
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg.spice
.include $ROOT/cells/aloteg_reg.spice
* the VREF pin's mode: the host's VREF, REFSEL open (held low inside)
xref  VREF 0 board_vref
.include $ROOT/benches/system_run.spice
.end
