# CI time

`.ci/run` on a clean clone of commit 1f88e65, on this machine's 8 cores, took 1064 s
(17.7 minutes) from start to finish, and both configurations run side by side. The table
gives each bench's wall time per run in that run, read from the run folders that
`signoff run` left (the time from writing a run's deck to the last write of its log).
Every run is one ngspice process on one core, so on a loaded machine the wall time is an
upper bound on its CPU time.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | harvest | 6 | 44 | 9 |
| aloteg | rail | 120 | 1884 | 32 |
| aloteg | loadstep | 6 | 47 | 10 |
| aloteg | stab | 18 | 83 | 6 |
| aloteg | idle | 6 | 144 | 32 |
| aloteg | startup | 12 | 89 | 12 |
| aloteg | trim | 3 | 1836 | 757 |
| aloteg | system | 4 | 716 | 233 |
| aloteg | clamp | 12 | 51 | 5 |
| aloteg | surplus | 3 | 734 | 313 |
| aloteg | ladder | 6 | 151 | 27 |
| aloteg | stablow | 3 | 29 | 10 |
| aloteg_ldo | ldo (extracted core) | 120 | 183 | 3 |

The spec check of aloteg took 1027 s of wall time and the faults check 32 s after it;
aloteg_ldo finished its DRC, LVS, extraction, 120 runs and its fault in under a minute.
The critical path is the trim bench at ss_cold (757 s), the twelfth locked row, whose
d_cosim run simulates the SAR's search and the tester's 32-code sweep in one 18.6 ms
transient. The whole-circuit cold start at tt ends 5 ms after VOUT first passes 1.14 V
(233 s), and the store0 = 3.0 V runs about 2 minutes each.

The longer sweeps are make targets outside CI: `make crossings` (doc/crossings.md) and
`make coldstarts` (doc/coldstart-corners.md).
