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
