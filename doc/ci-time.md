# CI time

`.ci/run` on a clean clone of commit b5bc52e, on this machine's 8 cores, took 1236 s
(20.6 minutes) from start to finish, and every configuration in signoff/ ran side by side.
The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote
this file) from the run folders that `signoff run` left: the time from writing a run's deck
or command line to the last write in its folder. Every deck run is one ngspice process on
one core, and the model bench runs two at a time, so on a loaded machine the wall time is
an upper bound on the CPU time. The planted faults' reruns are not in the table.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | clamp | 42 | 182 | 5 |
| aloteg | flow | 1 | 65 | 65 |
| aloteg | harvest | 6 | 74 | 14 |
| aloteg | idle | 6 | 124 | 32 |
| aloteg | ladder | 6 | 138 | 26 |
| aloteg | loadstep | 6 | 31 | 6 |
| aloteg | model | 3 | 295 | 107 |
| aloteg | offset | 30 | 12 | 1 |
| aloteg | rail | 120 | 1679 | 54 |
| aloteg | ref | 40 | 106 | 12 |
| aloteg | sar | 1 | 9 | 9 |
| aloteg | stab | 18 | 67 | 4 |
| aloteg | stablow | 3 | 26 | 9 |
| aloteg | startup | 48 | 462 | 24 |
| aloteg | surplus | 6 | 1852 | 527 |
| aloteg | system | 5 | 966 | 365 |
| aloteg | trim | 3 | 833 | 323 |
| aloteg_bias | detector | 30 | 373 | 26 |
| aloteg_clamp | clamp | 3 | 261 | 96 |
| aloteg_clamp | knee | 30 | 191 | 14 |
| aloteg_ldo | ldo | 120 | 301 | 7 |
| aloteg_trimcmp | offset | 30 | 60 | 3 |

The longest single run was aloteg's surplus bench at 527 s, which
sets a floor under CI's wall time. The longer sweeps are make targets outside CI:
`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).
