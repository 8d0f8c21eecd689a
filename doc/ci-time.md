# CI time

`.ci/run` on a clean clone of commit 13b4b03, on this machine's 8 cores, took 2809 s
(46.8 minutes) from start to finish, and every configuration in signoff/ ran side by side.
The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote
this file) from the run folders that `signoff run` left: the time from writing a run's deck
or command line to the last write in its folder. Every deck run is one ngspice process on
one core, and the model bench runs two at a time, so on a loaded machine the wall time is
an upper bound on the CPU time. The planted faults' reruns are not in the table.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | clamp | 42 | 259 | 8 |
| aloteg | clamprsr | 3 | 5 | 2 |
| aloteg | clampsr | 30 | 322 | 14 |
| aloteg | flow | 1 | 95 | 95 |
| aloteg | harvest | 6 | 98 | 20 |
| aloteg | idle | 6 | 329 | 84 |
| aloteg | idlesr | 1 | 49 | 49 |
| aloteg | ladder | 6 | 326 | 61 |
| aloteg | loadstep | 6 | 88 | 19 |
| aloteg | model | 3 | 817 | 288 |
| aloteg | offset | 30 | 14 | 1 |
| aloteg | pgood | 33 | 479 | 18 |
| aloteg | pgoodsr | 30 | 419 | 18 |
| aloteg | rail | 120 | 2355 | 80 |
| aloteg | railsr | 120 | 2831 | 34 |
| aloteg | ref | 40 | 206 | 19 |
| aloteg | sar | 1 | 12 | 12 |
| aloteg | stab | 18 | 191 | 15 |
| aloteg | stablow | 3 | 60 | 24 |
| aloteg | startup | 48 | 1192 | 81 |
| aloteg | surplus | 6 | 4101 | 1179 |
| aloteg | system | 5 | 2359 | 851 |
| aloteg | systemsr | 1 | 473 | 473 |
| aloteg | trim | 3 | 1022 | 346 |
| aloteg_bias | detector | 30 | 497 | 34 |
| aloteg_clamp | clamp | 3 | 368 | 143 |
| aloteg_clamp | knee | 30 | 235 | 13 |
| aloteg_ldo | ldo | 120 | 372 | 7 |
| aloteg_trimcmp | offset | 30 | 70 | 4 |

The longest single run was aloteg's surplus bench at 1179 s, which
sets a floor under CI's wall time. The longer sweeps are make targets outside CI:
`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).
