# CI time with the self-referenced mode and power good

`.ci/run` on a clean clone of bb7a360, the first with the reference, its select and power
good wired into the regulator, took 53.5 minutes on 8 cores (370 minutes of CPU) against
20.6 minutes at a898712, and ended SIGNOFF FAIL on one row (`rail_selfref_untrimmed`: 7 of
the 40 runs at ss_cold gave no figure, the rail not yet up when read). Every locked row was
met. Read from the run folders that `signoff run` left (time from a run's first write to its
last, under the run's own load):

- The new benches cost less than the old ones grew: railsr 2,463 s over 120 runs, pgood and
  pgoodsr 808 s, systemsr 429 s, clampsr 285 s.
- The old benches that hold `aloteg_reg` grew with it: the regulator has about 45% more
  devices, and the longest single runs were trim 1,555 s (338 s at a898712), surplus
  1,148 s (516 s) and system 814 s (360 s). Standalone at tt the trim run took 591 s against
  272 s before.
- The start-up bench's operating point at 3.3 V had no nodeset for the new blocks and fell
  back to ngspice's transient in 10 of its 48 runs (about four times as long each).

Mended for the next run: nodesets in the start-up bench (20 s against 88 s for one run at
tt); reltol 1e-3, as the whole-circuit and surplus benches already had, in the rail benches
of both modes, power good's bench and the trim bench, each measured against 1e-4 at one
point first (rail at ss_cold 29 s against 38 s, self-referenced rail at tt 26 s against
46 s, power good 20 s against 29 s, trim 242 s against 591 s; the same codes and rail
errors, trips within 0.02%). The self-referenced rail bench's hold went back from 2.5 to
4 ms, which the failing row needed. A floating supply of the dead reference in the VREF
pin's mode was held at VSS; on the trim bench at tt it changed nothing in run time.

The next run, on a clean clone of 13b4b03 with those mends, took 46.8 minutes (317 minutes
of CPU) and ended green: aloteg and aloteg_bias SIGNOFF OPEN on pending rows only, the other
three SIGNOFF PASS. The trim bench fell to 1,022 s over its three runs (346 s the longest)
and the start-up bench to 1,192 s; the longest run was now the surplus bench's at 1,179 s,
and CI stays over its 30 minutes (signoff/pending, `ci_time_budget`).
