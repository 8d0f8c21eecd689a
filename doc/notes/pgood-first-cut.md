# Power good, first cut

`cells/aloteg_pgood.spice` compares the LDO's feedback FB with VREF in a 10 nA NMOS pair
whose PMOS load is ratioed (k): node o falls once FB's side carries k times VREF's, so the
trip sits n Ut ln k below VREF and follows the rail's settled value through the ladder.
Figures from `signoff sim signoff/aloteg.toml pgoodcell` on the schematic, on an ideal FB
(VOUT / 1.2, no LDO offset).

- The load was first 2 units against 7 (k = 2/7) from an assumed n Ut of 36 mV: the rise
  came at 93.7% and the fall at 90.4% of the rail at tt. The pair's n Ut is nearer 50 mV
  (the pair's sources sit above VSS); k = 4/10 rising and 4/14 falling put them at 95.5 and
  93.4% at tt, 95.3 to 95.7 and 93.0 to 93.7% over the corners, one sigma about 0.26% of the
  rail over 30 samples.
- Its own bench prints, and nothing judges, these trips; the rows run on the macro's
  regulator (`benches/pgood.spice`, `pgood_selfref.spice`), with FB now a pin of the drawn
  LDO and the cell's tail mirrored from the LDO's bias diode (NB) rather than from a fourth
  output of the drawn bias.

## On the macro's regulator

Runs: `signoff sim signoff/aloteg.toml pgood --corner C` (10 samples), schematic blocks with
the extracted LDO core.

1. First wiring, LDO mirror 4/0.7: rise 92.6 to 98.8% and fall 90.0 to 96.3% (mean less /
   plus 3 sigma) at tt, similar at the other corners. The trip in volts held 0.2% sigma; the
   rail's settled value spread 14 mV sigma. The ratio of trip to settled value cancels VREF
   and the ladder but not the LDO's offset, and that offset was about 10 mV sigma at FB,
   nearly all of it the 4/0.7 PMOS mirror's threshold mismatch (the pair, 20/1, adds some
   2.5 mV).
2. LDO mirror 64/0.7 (32 um fingers in the same box; the LDO's own configuration passes
   DRC, LVS and its rows; phase margins at tt within 1 deg of before, load step 17 mV):
   the settled value's spread fell to 7 mV sigma and the rise to 94.0 to 97.1% at tt and
   93.6 to 96.8% at ff_hot; with the hysteresis cut from four to three units (the fall at
   4/14 sat near 92.8%) the fall is 91.9 to 94.9% at tt and 91.5 to 94.5% at ff_hot. About
   0.5% sigma remains (the pair's offset, the mirror's, power good's own 0.18%) against the
   windows' need of about 0.4%, since the corners' means also move 0.6%. In `.ci/run` at
   13b4b03 (reltol 1e-3 on this bench) the spans were 94.81 to 97.13% (rise) and 92.70 to
   94.89% (fall) at tt, 95.03 to 97.39% and 92.98 to 95.21% at ss_cold, 94.47 to 96.78%
   and 92.33 to 94.53% at ff_hot: one sigma about 0.39%, missing by 0.1 to 0.4% at tt and
   ss_cold. Next: both trips about 0.3% lower, the LDO's pair larger, or power good's trip
   taken inside the OTA so that its offset is shared.
3. With REFSEL at VSTORE the spread is wider (about 1.4% sigma on the first wiring): VRS,
   behind some 50 Mohm, is not a stiff input for the two pairs on it, and at ff_hot some
   runs started the rail on a VREFI that had not settled.

## EN's short drops

In the cold start at 50 mV (tt, both modes) the store sits near EN's fall while the LDO
refills the rail, and its ripple toggles EN every 10 us or so. PGOOD first followed EN and
dropped with each toggle, so `pgood_delay` (high to the end of the run) failed. The cell now
takes EN through a hold: MPU lifts ed at once, and MND (a 0.42/20 copy of the LDO's bias
diode, about 0.3 nA) discharges CED; with 200 fF the hold lasted about 1 ms at ss_cold in a
brown-out, with 50 fF about 0.1 to 0.3 ms. The brown-out's low state is read 1 ms after EN
falls.

