# EN-high operating points come from one descent

The regulator benches at a 2.0 V store sit inside EN's hysteresis. Each bench used to give
its operating point a fixed nodeset for the EN-high state at 3.3 V. At ss_cold that
operating point did not converge (gmin and source stepping both failed) and came up with
EN at 17 nV and VOUT at -1.6 V, so the stab bench had no figure there.

The benches now share `benches/instore.spice` (the tester's supply into the store and a
nodeset on every inner net of the bias and the LDO, set by parameters) and
`benches/instore.ngs`. The script starts the regulator from rest with `uic` (no operating
point), ramps the store to 3.3 V, brings it down at 1 V/ms to the bench's store, holds it
2 ms and copies the end state into the nodeset parameters. An operating point after that
lands in the EN-high state at every corner, and the bench checks EN and VOUT before it
prints a figure. The stab run at ss_cold, 2.0 V, 10 uA takes about 4 s.

Because the code trials of the rail and ladder benches are operating points from that
state (the trim comparator is static), a rail run takes about 10 s instead of about 30 s.

Operating points did not hold for every code, though. At tt with a 3.3 V store one code of
the 32 came up in the bias's zero state from the descent's nodeset, and with more Newton
iterations (itl1 2000) one trial of the trim search at ss_cold converged silently to a
non-physical state (VOUT at -1.0 V, VDDT at 0 behind its 10 ohm). The ladder bench
therefore sweeps the codes in one transient from rest (pulse sources count n upwards, one
code every 0.25 ms), and the rail bench runs its trim search as one transient that pauses
at the end of each 0.8 ms trial (`stop when`), alters the SAR pins and resumes; its mid
and trimmed codes are each a short transient from rest, so the rail reaches its code from
below. Only the stab and stablow benches, which need an operating point for their AC run,
still use the copied nodeset.

`alterparam` on a parameter that the deck, the board and the sign-off each define (iload)
had no effect, so the rail bench sets the trim load with `alter @i.xload.iload[dc]`.
