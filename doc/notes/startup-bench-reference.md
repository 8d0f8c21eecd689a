# Start-up bench: the reference came from a warm start

The first start-up deck took the on-state operating point before the transient and ran
the transient with `uic` from it, so the core was already running and a dead start-up
could not show. The transient now runs first, from rest, and the forced on-state DC
comes after it. With the kick device removed (a scratch copy, tt), the bench printed
`iref_err_pct = 99.977` at vdd 2.0 V, tramp 10 us.
