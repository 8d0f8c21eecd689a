# Drawing the clamp and the bias

Both blocks are placed by table: `layout/lib/rows.tcl` hangs each row of unit devices from
one ring-top line, gives every net of a row one metal 3 track in the channel below it, and
joins a net of several channels with a metal 2 riser at the left. `make layout` writes
build/aloteg_clamp.gds and build/aloteg_bias.gds in a few seconds each. Problems met on
the way, with what fixed them:

- MIM plates and metal 3: the first top-plate drop sat 1.0 um above the capacitor, under
  capm.11's 1.34 um, and the channel's top track 0.8 um under the bottom plate. The drop
  now sits 2.2 um above and the channel 1.5 um below.
- A 0.32 um via 3 painted as 0.2 um left both MIM top plates unconnected (LVS: two extra
  nets); Magic wants the contact drawn with its enclosure.
- Narrow devices (0.42 um): the gate pad's via came within 0.14 um of the strips' via
  pads on metal 1 and 2; those pads move 0.1 um up along their strips.
- The bias's long resistors as chains of 99.97 um bars summed to 1.0% less length than
  the schematic's (LVS compares within 1%, after series merging): a bar's ends add 963.5
  ohm, so equal resistance means less length. Bars of about 200 um halve the shortfall to
  0.5% (RD 370 and RH 98 bars of 203.09 um, RB 24 of 194.91 um).
- With the clamp extracted, the start-up bench's on-state operating point at 3.3 V failed
  at tt in some runs (the core's resistor at -0.22 V) under the sign-off's ngspice set-up
  (ngbehavior=hsa); the same deck converged without it. The clamp's e4, e5 and ss join the
  nodeset in the start-up and in-store benches.
- The first drawn bias ran the start-up bench 9 times slower than the schematic (178
  against 20 s at tt) and put EN's fall 57 mV lower (1.836 against 1.893 V). Removing the
  extracted capacitances net by net showed et's track beside enb's (7.8 fF) closing a loop
  from EN back into the comparison node: the detector chattered at its trip. et, a, h and
  b now keep 3.2 um from every other track and riser (27.7 s).
- et's wiring still adds about 100 fF to CET's 200 fF, which delays the trip on a falling
  store (another 28 mV at tt). CET drawn at 7.2 x 7.2 (about 100 fF) brought the extracted
  bias's fall back to 1.872 V (schematic 1.893 V), but the macro's rows run on the schematic
  (below), where et then had 100 fF: EN's fall at ss_cold rose to 1.964 V, one sample of 10
  above 1.95 V. CET keeps its 10 x 10, and the drawn bias's fall reads about 28 mV under the
  schematic's.
- The Makefile's GDS rule read Magic's exit status only, and Magic exits 0 after a Tcl
  error, so an old GDS stood after a failed script. The rule now removes the GDS first and
  fails on an Error line in the log.
- With the clamp and the bias extracted in every bench of the macro, `.ci/run` on a clean
  clone of b69e9b7 ran far past its 30 minutes (still running at 70 minutes; the surplus
  bench's runs with VREF at 0 took over 15 minutes each). One rail run, timed on its own,
  took 24 s with both blocks as schematics, 50 s with the clamp extracted and 83 s with
  both; the bias's 504 res_high_po bars are each a nonlinear model (replaced by plain
  resistors, the run took 23 s less), and the clamp is 163 unit devices against 30. Bars of
  400 um (246 bars) gave no gain on the start-up bench. The macro's rows therefore run the
  clamp and the bias as schematics, and their own configurations judge them extracted on
  short benches (`benches/knee.spice`, `benches/detector.spice`); listed in signoff/pending.
- The drawn clamp's wiring loads its slow nodes far above the estimates (SN 174 fF, m1
  107 fF, m2 147 fF, against 2 to 20 fF), and with the clamp extracted the store loop's
  phase margin at 1 uA fell from 55.4 to 40.4 deg at tt (the clean-clone run of b69e9b7
  also had the ramp from rest at 37.3 nA at ff_hot, against 30). Removing the extracted
  capacitance net by net put SN first (8 deg), then m1 and m2, the divider and the pair's
  nodes (about 4 deg each). Attempt 1: J1 and J2 at the left of their row, the excess
  sink's units and MD first in theirs, and the backstop and the cube's followers first in
  the divider's row, all next to the risers (SN 133 fF, m1 63 fF, m2 108 fF): 43.6 deg.
  Attempt 2 lowered the loop gain instead: the store loop crosses over where the cube's
  output Q6 carries the excess sink plus MD's share, so halving the sink (30 to 15 nA,
  three units) moved the crossover at 1 uA from 2.8 to 1.8 kHz, below the wiring's poles.
  The knee fell 40 mV with it, and M2 at 57 units (44 before) puts it back; the 250 uA
  point rises about 33 mV (schematic 3sigma 3.568 V at ss_cold, against 3.6). The drawn
  clamp: 56.2 / 65.6 / 77.8 deg at tt / ss_cold / ff_hot (`signoff sim
  signoff/aloteg_clamp.toml clamp --at ishunt=1e-6` at each corner, extracted).
- The ramp from rest at ff_hot (35.8 nA on the drawn clamp, 24.8 nA on the schematic)
  peaked before the bias started, near 0.7 V on the store. Removing the extracted
  capacitances net by net found SN's 51 fF to the store: the store's 420 V/s ramp pushes
  about 20 pA through it into SN, MD carries it with the excess sink still off, and MSH
  copies it 233 times. A dead-bias divider now sits on SN: KS, gated by E4 (which Q4
  lifts while XE4 has no IB, and XE4 holds near VSS once IB runs), puts KD, ten times
  MD's width, beside MD, so MSH copies an eleventh. The drawn clamp: 18.5 / 16.4 / 26.6 nA
  (same runs); at ff_hot the rest is the static current at the ramp's top (24.6 nA at
  2.0 V). A plain pull-down on SN gated by E4 did as well in the dead window, but would
  have sunk the backstop's current with a dead bias at any store voltage; KD only divides
  it.
