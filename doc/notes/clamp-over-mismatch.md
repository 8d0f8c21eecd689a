# The clamp's knee over mismatch

The clamp bench with 10 fixed-seed mismatch samples put the knee's standard deviation at
48 mV at ff_hot (3.159 to 3.300 V) on the signed-off clamp, whose pair (M1 1/4 against
72 units), cube units (1/2) and divider diodes (0.42/20) were all small. Every threshold
error in the pair or the cube reaches the store about three times over through the
divider. These runs were made with `signoff sim signoff/aloteg.toml clamp --corner C`
(schematic) on scratch copies of the cell, one change at a time:

1. Pair, cube units, PR, J1, J2 at nine times their area and the divider at four times:
   the knee's sigma fell to 17 mV at tt (20 samples), but the margin at 250 uA fell to
   33 to 44 deg. Cause: Q6 in the new units put about 300 fF on m2, which only Ir
   (0.5 nA) drives, so m2's pole fell under the crossover. Fix: Q6 back to 22 units of
   1/2.
2. The knee's mean then sat at 3.205 V, short of the 3.26 V that the window asks at every
   corner. Raising the excess sink from 20 to 80 nA lifted it 50 mV and narrowed the span
   from 1 to 250 uA, but the loop gain at the knee rose four times and the margin at
   1 uA fell to 30 deg. Fix: the sink at 30 nA, Ir at 2 nA (J1 and J2 four units each),
   which also speeds m1 and m2, and M2 at 44 units.
3. With the knee in place, the 250 uA point still spread 28 mV (one sigma) at ss_cold:
   3.618 V at the mean plus three sigma. Cause: MD, the shunt mirror's 0.5/0.5 diode,
   0.25 um2. Fix: MD 3/1. At L 1 the mirror has more gain than at L 0.5 (1/1 gave 30 deg
   at 1 uA), so its width brings the gain back. RS went from about 230 to 115 ohm, which
   gives back 30 mV at 250 uA and leaves 75 deg or more there.

Result (clamp bench, 10 samples, schematic): `.ci/run` on a clean clone of commit
3350353 reads the knee at the mean less three sigma as 3.217 / 3.213 / 3.222 V (tt /
ss_cold / ff_hot), the 250 uA point at the mean plus three sigma as 3.502 / 3.534 /
3.481 V, and the smallest phase margin as 55 / 63 / 77 deg. The scratch runs above, made
with the larger EN detector of doc/notes/en-over-mismatch.md in the clamp bench's bias,
read about 20 mV higher on the knee, because the bias's devices change the order of the
mismatch draws.

With VREF at 0 and a free store at 150 mV, the store no longer climbs to the backstop: it
settles near 3.0 V at ss_cold and 4.1 V at ff_hot (surplus bench, `--at vref=0`), because
the clamp's cube still conducts with the pair's tail cut. That holds `backstop_store`,
but it is not the backstop stack doing it, so the stack's own 1 uA point (4.3 to 4.8 V in
the first design) has no row.
