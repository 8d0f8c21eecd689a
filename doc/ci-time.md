# CI time

`.ci/run` on a clean clone of commit 3350353, on this machine's 8 cores, took 1499 s
(25.0 minutes) from start to finish, and every configuration in signoff/ ran side by side.
The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote
this file) from the run folders that `signoff run` left: the time from writing a run's deck
or command line to the last write in its folder. Every deck run is one ngspice process on
one core, and the model bench runs two at a time, so on a loaded machine the wall time is
an upper bound on the CPU time. The planted faults' reruns are not in the table.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | clamp | 42 | 208 | 7 |
| aloteg | flow | 1 | 82 | 82 |
| aloteg | harvest | 6 | 90 | 17 |
| aloteg | idle | 6 | 133 | 32 |
| aloteg | ladder | 6 | 145 | 27 |
| aloteg | loadstep | 6 | 37 | 8 |
| aloteg | model | 3 | 259 | 94 |
| aloteg | offset | 30 | 14 | 1 |
| aloteg | rail | 120 | 1993 | 40 |
| aloteg | sar | 1 | 12 | 12 |
| aloteg | stab | 18 | 82 | 7 |
| aloteg | stablow | 3 | 28 | 10 |
| aloteg | startup | 48 | 692 | 36 |
| aloteg | surplus | 6 | 2225 | 588 |
| aloteg | system | 5 | 1174 | 420 |
| aloteg | trim | 3 | 2195 | 865 |
| aloteg_ldo | ldo | 120 | 254 | 5 |
| aloteg_trimcmp | offset | 30 | 67 | 4 |

The longest single run was aloteg's trim bench at 865 s, which
sets a floor under CI's wall time. The longer sweeps are make targets outside CI:
`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).
