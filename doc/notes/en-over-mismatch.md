# EN's thresholds over mismatch

The start-up bench with 10 to 20 fixed-seed samples (`signoff sim signoff/aloteg.toml
startup --corner C --at vdd=3.3 --at tramp=1e-2`, schematic) put the signed-off EN's fall
at a standard deviation of 33.7 mV at tt, 1.807 to 1.917 V, so its 3sigma twin read 1.770
and 1.972 V against 1.8 to 1.95 V. The fall is Vsg(MPD) + 0.8 I RD, and the 0.8 is two
mirror ratios (MPC to MPD, MNC to MN1), so a 1 % error in either moves the fall by about
11 mV. The core's own current (MN1 to MN2, MP3 to MP4) enters the same way.

Attempts, in order:
1. MNC as four 50/20 in series (4000 um2, half of MN1's W/L), MN1, MN2 and MNS as two-high
   stacks (MN1 2000 um2), MPD and MPC as two-high stacks: sigma 25.6 mV, but EN pulsed
   high at a 1.07 V store on every sample. Cause: the stacks' larger capacitance let et
   rise past the first inverter's threshold while the core started (et at 0.3 to 0.53 V
   with the store at 1.07 V). A 1 pF CET removed the pulse but moved the rise and the fall
   about 0.2 V apart through its delay on the 10 ms ramp. Fix: MPD and MPC back to single
   devices.
2. MP3 and MP4 also as two-high stacks (4000 um2 each): sigma 13.7 mV at tt, but the
   corners' means spread 74 mV (1.827 V at ff_hot, 1.901 V at ss_cold), and the 3sigma
   twin missed at ff_hot (1.786 V). Doubling MPD and MPC widened the spread to 81 mV, so
   MPD's W/L sets how much of the PMOS's temperature slope the fall carries.
3. MPD 50/20 and MPC 31.25/20 (spread 66 mV), a 400 fF CET and a first-inverter NMOS of
   L 8, which lifts its threshold at a 1 V store so the start pulse does not come back,
   and RD 75.8 mm to centre the fall. Result (10 samples, schematic), mean less and plus
   three sigma: 1.831 / 1.929 V at tt, 1.842 / 1.943 V at ss_cold, 1.802 / 1.898 V at
   ff_hot. EN's rise is 2.33 to 2.49 V at the mean less or plus three sigma.

Attempt 3 met both EN rows and their 3sigma twins at every corner on the start-up
bench, but the stablow and idle benches then found EN low at a 2.0 V store at tt: in the
shared descent (0.1 V/ms at its end) EN fell at 1.938 V and fell again while the store
was held at 1.978 V. Cause: the fall that the start-up bench reads on its 10 ms ramp
includes the detector's delay, which CET at 400 fF and the slower stacks made about
0.1 V, so the static fall had moved above 2.0 V. The delay is there in the signed-off
detector too (its fall in the 0.1 V/ms descent is 1.925 / 2.000 / 1.900 V at tt /
ss_cold / ff_hot against 1.892 / 1.904 / 1.868 V on the 10 ms ramp), and attempt 1's
design with the stacks also lost EN in that descent at ff_hot.

So the signed-off detector stays in the product, and `en_fall`, `en_fall_3sigma` and
their figures stand in signoff/pending. What the next design needs is a comparison that
does not lean on et's slew: positive feedback at et (the hysteresis switch acting on the
comparison node rather than through RH after EN has toggled), so that the fall on a slow
descent and on the 10 ms ramp are the same, and then the area of attempt 2 for its
spread.
