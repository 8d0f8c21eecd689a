# CI time

`.ci/run` on a clean clone of commit 2f16539, on this machine's 8 cores, took 880 s
(14.7 minutes) from start to finish, and both configurations ran side by side.
The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote
this file) from the run folders that `signoff run` left: the time from writing a run's deck
or command line to the last write in its folder. Every deck run is one ngspice process on
one core, and the model bench runs two at a time, so on a loaded machine the wall time is
an upper bound on the CPU time. The planted faults' reruns are not in the table.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | clamp | 12 | 46 | 5 |
| aloteg | flow | 1 | 71 | 71 |
| aloteg | harvest | 6 | 44 | 9 |
| aloteg | idle | 6 | 120 | 32 |
| aloteg | ladder | 6 | 125 | 23 |
| aloteg | loadstep | 6 | 31 | 6 |
| aloteg | model | 3 | 217 | 76 |
| aloteg | rail | 120 | 1505 | 32 |
| aloteg | sar | 1 | 9 | 9 |
| aloteg | stab | 18 | 67 | 4 |
| aloteg | stablow | 3 | 26 | 9 |
| aloteg | startup | 12 | 67 | 8 |
| aloteg | surplus | 3 | 616 | 244 |
| aloteg | system | 4 | 628 | 208 |
| aloteg | trim | 3 | 1563 | 548 |
| aloteg_ldo | ldo | 120 | 174 | 3 |

The longest single run was aloteg's trim bench at 548 s, which
sets a floor under CI's wall time. The longer sweeps are make targets outside CI:
`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).
