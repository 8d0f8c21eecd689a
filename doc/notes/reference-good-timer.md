# REFOK: when the on-macro reference may be used

With REFSEL at VSTORE the LDO's enable is EN and REFOK (`cells/aloteg_refsel.spice`), so
REFOK decides when the LDO starts to follow VREFI. VREFI sits behind some 50 Mohm (R2 and
the trim string) with the clamp's, power good's and the LDO's pairs on it (2 to 4 pF), so
it settles over about a millisecond, and the LDO cannot pull VOUT down again: any VREFI
above its final value at the LDO's start stays in VOUT until the load takes it off. Runs:
scratch decks of `aloteg_reg` with REFSEL strapped (store from rest to 3.3 V in 50 us or
2 ms, then down to 2.5 V), and `signoff sim signoff/aloteg.toml railsr|systemsr --corner tt`,
all on the schematic.

1. First cut: a 0.42/20 PMOS on pb charged a 50 fF cap. After a 50 us store ramp the kick
   pulls pb to about 0 V, that PMOS carried some 0.6 uA and REFOK rose 19 us into the ramp,
   while VREFI stood at the store (3.3 V, falling back through R2 over a millisecond):
   VOUT rose to 1.43 V and stayed there. Fix tried: an NMOS (MNVK) holding VREFI at VSS and
   one (MNRK) holding the timer at VSS while the kick runs. VREFI still rose to 3.2 V after
   the kick, since pb takes some 0.3 ms to recover from it; and MNVK, half on at the
   kick's tail, leaked enough from the 50 Mohm node to move VREFI by 0.4% for milliseconds.
   MNVK was removed; MNRK stays.
2. A stack of sixteen 0.42/20 units on pb into a 5 pF timer: REFOK 2.6 ms after a fast
   ramp, VREFI settled, no overshoot. But as the timer neared the store the stack left
   saturation and pulled gate charge out of pb (5 pF, some 50 Mohm at 4.5 nA): the core's
   current dipped 0.14% and VREFI 4 mV for a millisecond, in the middle of the rail
   bench's trim search.
3. An NMOS copy on nb (1/10 of MN1) into a private PMOS mirror and a 1 pF timer: no gate
   charge on pb, but nb stands 0.2 V high after the kick and its copy carries the excess
   exponentially: REFOK at 0.3 ms, VOUT to 1.32 V.
4. A faithful copy of MP3 (the same stack and top, scaled) into a diode, mirrored into a
   1 pF timer: REFOK at 0.17 ms after a fast ramp, since pb's recovery passes through
   every copy on pb.
5. Now: the sixteen-unit stack of (2) into a diode node (MNTD), mirrored through MNTT and
   MPT into MPRG and the 5 pF timer. Its drain no longer moves, so pb keeps its charge
   (VREFI flat within 0.1 mV from 4 to 12 ms), and REFOK comes 1.6 ms after a 50 us ramp
   and 1.8 ms after a 2 ms one at tt, with VREFI settled. The timer adds about 2.6 nA to
   the reference (22.4 nA at tt).

A related failure: in the VREF pin's mode the reference is unpowered and REFOK floats near
0.7 V. The select first took it into an inverter, which drew 170 nA of crowbar current
from the store (the macro's standing current rose from 0.520 to 0.702 uA at 2.0 V). REFOK
now enters a NAND with sr, whose NMOS under sr is off in that mode (0.529 uA, the 9 nA
above the old figure being power good's tail).

## VREFI while the store moves

In the self-referenced cold start at 50 mV (tt, a copy of the system bench that saved VREFI)
VREFI overshot to 1.26 V at a 1.67 V store during the core's start, settled to 1.008 V by
5 ms, fell to 0.876 V when the LDO's start pulled the store from 2.7 to 2.1 V, and rose to
1.06 V while the harvest lifted the store at about 0.5 V/ms; the LDO followed it up and VOUT
then held 1.26 V. A scratch bench of the reference alone (3 pF on VREFI, tt) put numbers on
it: VREFI +5.4% while the store rose at 0.5 V/ms, -10% while it fell at 2 V/ms, and back
within 0.1 mV once it stopped. Tried there, one at a time: up to 1 pF from the store to pb
(the rise unchanged), up to 5 pF from nb to VSS (unchanged), the wide PMOS output top at a
quarter of its width (+4.4%), and the NMOS cascodes MN1c and MN2c at an eighth of their
widths (+2.4% and -4.4%, but VREFI's level moved 2.3%). The cascodes' gate-drain coupling
from pb into nb is thus about half of it; the rest is not placed yet. Not changed in the
cell; listed in signoff/pending (`refok_fast_ramp`).
