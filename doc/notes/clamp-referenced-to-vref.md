# Clamp knee referenced to VREF

The first clamp's knee was three PMOS Vsg plus the shunt's Vgs, which moved about 1.1 V
over the corners (2.08 V at 1 uA at ff_hot, 3.71 V at 250 uA at ss_cold). The clamp now
divides the store by three with three identical PMOS diodes, each in its own well, and
compares the tap with VREF in an NMOS pair whose VREF side is 72 units against one. A PMOS
translinear cube turns the pair's current into 22 I1^3 / Ir^2, which undoes the divider's
third, and a 20 nA sink on the shunt's gate keeps the shunt off until the cube beats it.
The knee is 3.24 to 3.26 V over the corners (clamp bench, schematic). While VREF is 0 a
device in the tail gated by VREF cuts the pair off and only the backstop stack conducts,
so the clamp never holds the store below EN's rise at cold start.

Failures on the way, each with its cause and fix:
1. The plain cube spanned only 0.33 V from 1 to 250 uA, because g5v0d10v5 devices swing
   about 130 mV a decade (NMOS) and 106 mV (PMOS). Fix: the 20 nA excess sink and a
   small 700:1 shunt.
2. The knee spread 0.14 V over the corners, from mirrors of unequal width or length and
   DIBL at L 0.5. Fix: whole-unit ratios, L 2 in the cube and L 4 in the pair.
3. The clamp latched at 2.4 V in the operating point: three diodes on M2's drain starved
   it and M1 took the tail. Fix: two diodes, and M2 from 18 to 72 units to restore the
   knee.
4. With the bias dead, the followers pulled their nodes down with no reference current and
   the shunt took milliamps at 2.5 V. Fix: the followers sink through copies of IB, with
   18 fF to the store on their nodes.
5. The phase margin fell to 34 to 46 degrees at 250 uA after fix 3. Fix: about 230 ohm of
   source degeneration on the shunt, which costs 0.1 V of clamp voltage.
6. The ramp case read 49 nA at 1 us, VREF's edge coupling through M2's drain into the
   store. Fix 3 removed it.
7. The ramp case showed spikes of hundreds of nA: a voltage PWL through 10 ohm and the
   store's ESL ringing under trapezoidal integration when EN switches. The ramp is now fed
   by a current, integrated with Gear, and `i_ramp_max_na` is the clamp's charge over each
   5 us window; the raw peak is printed as `i_ramp_peak_na`.

Not met, and without a row: with VREF at 0 the backstop takes 1 uA at 4.30 / 4.75 /
3.70 V and 250 uA at 5.69 / 5.97 / 5.30 V (tt / ss_cold / ff_hot), above the 5.0 V the
plan gives it. A plain PMOS stack spreads about 0.35 V a device over the corners, so it
cannot stay off at 3.6 V at ff_hot and hold 5.0 V at 250 uA at ss_cold. With the bias dead
the clamp conducts 1 uA from about 2.3 V (ff_hot) to 4.4 V (ss_cold).

Not run: the clamp's rows have no mismatch samples, and its knee rests on small devices
(M1 is 1/4, the cube's units 1/2), whose threshold mismatch reaches the store about three
times over through the divider. Its 40 mV margin over the 3.2 V knee row has not been
checked against mismatch.

Both were taken up later: doc/notes/clamp-over-mismatch.md has the clamp's rows over 10
samples and the store with VREF at 0.
