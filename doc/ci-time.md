# CI time

`.ci/run` on a clean clone of commit 077cb92, on this machine's 8 cores, took 2484 s
(41.4 minutes) from start to finish, and every configuration in signoff/ ran side by side.
The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote
this file) from the run folders that `signoff run` left: the time from writing a run's deck
or command line to the last write in its folder. Every deck run is one ngspice process on
one core, and the model bench runs two at a time, so on a loaded machine the wall time is
an upper bound on the CPU time. The planted faults' reruns are not in the table.

| configuration | bench | runs | total (s) | longest run (s) |
|---|---|---|---|---|
| aloteg | clamp | 42 | 234 | 9 |
| aloteg | clamprsr | 3 | 4 | 2 |
| aloteg | clampsr | 30 | 306 | 13 |
| aloteg | flow | 1 | 86 | 86 |
| aloteg | harvest | 6 | 90 | 16 |
| aloteg | idle | 6 | 259 | 66 |
| aloteg | idlesr | 1 | 50 | 50 |
| aloteg | ladder | 6 | 298 | 52 |
| aloteg | loadstep | 6 | 91 | 18 |
| aloteg | model | 3 | 789 | 273 |
| aloteg | offset | 30 | 13 | 1 |
| aloteg | pgood | 33 | 410 | 16 |
| aloteg | pgoodsr | 30 | 382 | 15 |
| aloteg | rail | 120 | 2608 | 77 |
| aloteg | railsr | 120 | 2538 | 29 |
| aloteg | ref | 40 | 192 | 19 |
| aloteg | sar | 1 | 12 | 12 |
| aloteg | stab | 18 | 200 | 17 |
| aloteg | stablow | 3 | 51 | 17 |
| aloteg | startup | 48 | 1079 | 73 |
| aloteg | surplus | 6 | 2305 | 482 |
| aloteg | system | 5 | 2050 | 732 |
| aloteg | systemsr | 1 | 453 | 453 |
| aloteg | trim | 3 | 926 | 334 |
| aloteg_bias | detector | 30 | 469 | 37 |
| aloteg_clamp | clamp | 3 | 372 | 132 |
| aloteg_clamp | knee | 30 | 240 | 13 |
| aloteg_ldo | ldo | 120 | 375 | 6 |
| aloteg_trimcmp | offset | 30 | 69 | 4 |

The longest single run was aloteg's system bench at 732 s, which
sets a floor under CI's wall time. The longer sweeps are make targets outside CI:
`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).

The drawn blocks as the runs simulated them, extracted by Magic (the X lines: the
kit's transistors, resistors and capacitors; the C lines: wiring capacitance):

| block | devices | parasitic capacitors |
|---|---|---|
| aloteg_bias | 576 | 1310 |
| aloteg_clamp | 181 | 163 |
| aloteg_ldo | 289 | 1358 |
| aloteg_trimcmp | 24 | 78 |
