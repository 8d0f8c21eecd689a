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
- Its own bench prints, and nothing judges, these trips: the rows (pgood_rise and so on)
  ask for the LDO's own feedback and its offset, and the drawn LDO has no FB pin yet
  (signoff/pending).
