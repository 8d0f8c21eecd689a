# The on-macro reference, first cut

`cells/aloteg_ref.spice` makes VREFI from a subthreshold beta multiplier (a PTAT current
through R) copied three times into R2, the trim string and a stack of native NMOS diodes.
Figures below are from `signoff sim signoff/aloteg.toml ref` on the schematic at each
corner, 10 fixed-seed samples where named.

- A plain NMOS diode as the CTAT share falls about 2 mV/K and meets its PTAT share near
  1.2 V, so a flat VREFI would sit near 1.2 V. The kit's native NMOS diodes fall 0.6 to
  0.9 mV/K at 0.03 to 0.19 V; two 1/20 natives and one 40/4 put the flat point at 1.0 V.
- The internal trim-string nodes were first named t1 to t5, which ngspice reads as the
  ports T1 to T4 (names are case-blind): the string was shorted to the trim bits. They are
  g1 to g5.
- Scratch decks run without the sign-off's `ngbehavior=hsa` read VREFI 10% lower than the
  sign-off's runs of the same cell; the sizes were fitted again under hsa.
- Line: with plain mirrors VREFI moved 72 mV per volt of store; self-cascoded mirrors
  (long bottom, wide top) 0.5%, and wide 80/4 tops 0.21% over 1.75 to 3.3 V at tt.
- Mismatch: with weak-inversion PMOS mirrors of 5/20, one sigma was 55 mV; the kit's
  12 mV um PMOS threshold mismatch becomes about 5% of current in weak inversion, which
  the PTAT share (nine times the core's 77 mV) carries. Stacks of eight 1/20 units (W/L
  1/160, about 0.2 V over threshold) under the same wide tops brought one sigma to 17 mV,
  and the line to 0.16% at tt.
- Drift after trim: the string trims the PTAT share. The corners' errors sit in the
  natives' CTAT share: at ss_cold VREFI is 1.4% high and falls with temperature, so the
  trim that lowers it also steepens its fall (-0.99% at 70 C); at ff_hot the reverse. The
  tt nominal keeps only the bow (-0.31% at 0 C, -0.27% at 70 C). A trim of the CTAT share,
  or a CTAT element whose spread over the corners is small, is the next step.
- The bench's trim search at first printed nothing: every `op` makes a new plot, and the
  loop's vectors (`n`, `best`, `code`) were left behind in the previous one. They now live
  in the const plot (`setplot const` once, then `let const.x = ...` and reads of
  `const.x`), which every analysis leaves in place.
- Its trim bits first came from fixed sources at the corner's store voltage, so during the
  line sweep a bit sat above or below the store; they are now VCVS copies of the store
  (gain 1 or 0), as the level shifters give them.
