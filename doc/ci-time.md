# CI time

`.ci/run` on a clean clone of commit a898712, on this machine's 8 cores, took 1238 s
(20.6 minutes) from start to finish, and every configuration in signoff/ ran side by side.
The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote
this file) from the run folders that `signoff run` left: the time from writing a run's deck
or command line to the last write in its folder. Every deck run is one ngspice process on
one core, and the model bench runs two at a time, so on a loaded machine the wall time is
an upper bound on the CPU time. The planted faults' reruns are not in the table.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | clamp | 42 | 185 | 5 |
| aloteg | flow | 1 | 70 | 70 |
| aloteg | harvest | 6 | 73 | 14 |
| aloteg | idle | 6 | 118 | 30 |
| aloteg | ladder | 6 | 131 | 23 |
| aloteg | loadstep | 6 | 33 | 7 |
| aloteg | model | 3 | 330 | 118 |
| aloteg | offset | 30 | 14 | 1 |
| aloteg | rail | 120 | 1808 | 60 |
| aloteg | ref | 40 | 106 | 11 |
| aloteg | sar | 1 | 9 | 9 |
| aloteg | stab | 18 | 72 | 5 |
| aloteg | stablow | 3 | 27 | 10 |
| aloteg | startup | 48 | 490 | 24 |
| aloteg | surplus | 6 | 1851 | 516 |
| aloteg | system | 5 | 992 | 360 |
| aloteg | trim | 3 | 867 | 338 |
| aloteg_bias | detector | 30 | 410 | 31 |
| aloteg_clamp | clamp | 3 | 313 | 113 |
| aloteg_clamp | knee | 30 | 208 | 12 |
| aloteg_ldo | ldo | 120 | 326 | 7 |
| aloteg_trimcmp | offset | 30 | 62 | 4 |

The longest single run was aloteg's surplus bench at 516 s, which
sets a floor under CI's wall time. The longer sweeps are make targets outside CI:
`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).
