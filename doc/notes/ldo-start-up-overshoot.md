# LDO start-up overshoot

At EN's rise the pass device drained the store at milliamps, and the store fell to about
1.5 V in the 25 us the detector needs to react. With T and TB at that store level the tap
tree's NMOS switches passed no more than about 0.96 V to fb, so the OTA held the pass
fully on and VOUT reached 1.286 V (1.290 V in the whole-circuit run that the review
showed). The loop's speed was not the cause.

Two unit string segments in parallel (20 kohm) now sit in series with the pass device's
source, on the inner net ps, with the body at VSTORE. A burst draws about 36 uA from a
2.26 V store, EN follows the store down at about 1.74 V, and the rail rises in steps
with no overshoot: VOUT peaks at 1.2073 V and is 0.61 % off 1.2 V five ms after t_rail at
tt (system bench, extracted LDO). The cost is 0.2 V of headroom at 10 uA, and the load
regulation from 0 to 10 uA goes from about 10 to 15 mV.

Attempts:
1. A 0.42 um sense finger against the single 40 um pass finger read 1/28 of the pass
   current instead of 1/95 (narrow-width effects, 24 to 38 over the corners), so the
   limit came out at 7 uA, below the harvest. Dropped.
2. A pass device of 1 um fingers, to match the sense finger, doubled its gm at 10 uA;
   the phase margin at 10 uA and 2.0 V fell from 67 to 38 degrees at tt and from 59 to
   25 degrees at ss_cold. Dropped.
3. Degeneration of 40 kohm pushed the pass into triode at 10 uA and a 2.0 V store (VOUT
   1.18 V at ss_cold); 13 kohm limited too little; 20 kohm was kept.
