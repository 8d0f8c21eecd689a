# CI time

`.ci/run` on a clean clone of commit f85f609, on this machine's 8 cores, took 2481 s
(41.4 minutes) from start to finish, and every configuration in signoff/ ran side by side.
The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote
this file) from the run folders that `signoff run` left: the time from writing a run's deck
or command line to the last write in its folder. Every deck run is one ngspice process on
one core, and the model bench runs two at a time, so on a loaded machine the wall time is
an upper bound on the CPU time. The planted faults' reruns are not in the table.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | clamp | 42 | 246 | 9 |
| aloteg | clamprsr | 3 | 4 | 2 |
| aloteg | clampsr | 30 | 258 | 11 |
| aloteg | flow | 1 | 81 | 81 |
| aloteg | harvest | 6 | 135 | 29 |
| aloteg | idle | 6 | 270 | 67 |
| aloteg | idlesr | 1 | 47 | 47 |
| aloteg | ladder | 6 | 318 | 64 |
| aloteg | loadstep | 6 | 76 | 16 |
| aloteg | model | 3 | 1016 | 346 |
| aloteg | offset | 30 | 14 | 1 |
| aloteg | pgood | 33 | 394 | 14 |
| aloteg | pgoodsr | 30 | 308 | 12 |
| aloteg | rail | 120 | 2931 | 94 |
| aloteg | railsr | 120 | 2150 | 23 |
| aloteg | ref | 40 | 202 | 18 |
| aloteg | sar | 1 | 14 | 14 |
| aloteg | stab | 18 | 167 | 14 |
| aloteg | stablow | 3 | 60 | 21 |
| aloteg | startup | 48 | 1122 | 80 |
| aloteg | surplus | 6 | 2424 | 519 |
| aloteg | system | 5 | 2041 | 682 |
| aloteg | systemsr | 1 | 411 | 411 |
| aloteg | trim | 3 | 961 | 336 |
| aloteg_bias | detector | 30 | 531 | 41 |
| aloteg_clamp | clamp | 3 | 495 | 175 |
| aloteg_clamp | knee | 30 | 277 | 21 |
| aloteg_ldo | ldo | 120 | 436 | 9 |
| aloteg_trimcmp | offset | 30 | 98 | 6 |

The longest single run was aloteg's system bench at 682 s, which
sets a floor under CI's wall time. The longer sweeps are make targets outside CI:
`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).
