# Crossings: what missed and what was done

`make crossings` ran each block's shortest bench (harvest, clamp, startup, loadstep, stab,
ladder, rail without mismatch) at five corners outside the sign-off's three: slow and hot
at a 2.0 V store, fast and cold at 3.3 V, fast and hot at 2.0 V, and slow devices with low
passives (cold, 2.0 V) and fast devices with high passives (hot, 3.3 V). The run at commit
1f88e65 met 93 of the rows it printed (doc/crossings.md). Two did not:

- EN's fall was 1.770 V at ff_rchigh (ff, 70 C, resistors and capacitors high), below the
  1.8 V bound; it is 1.826 to 1.867 V at the sign-off's corners. The detector's threshold
  is a PMOS Vsg plus a PTAT I R, and the fast PMOS with the hot, high-resistance poly
  lowers both parts at once. It was not mended in this round and is listed in
  signoff/pending (`aloteg_crossings:spec:en_fall`). A lower EN fall leaves the LDO running
  to a lower store, where the low-store stability bench (R14) has not been run at this
  crossing.
- The start-up bench printed no `iref_err_pct` at ss_rclow with a 3.3 V store and a 10 us
  ramp: its forced on-state operating point, which the figure compares against, converged
  to a non-physical state (the beta multiplier's resistor at -0.24 V). The transient itself
  started the core (78 mV across the resistor, as at the other points). This is a bench
  fault, not a block fault, and it is listed (`aloteg_crossings:spec:bias_startup`).

The rail bench, whose rows list only the sign-off's corners, printed untrimmed errors of
0.5 to 0.8 % at every crossing, and the trim search found n = 16 at each.

## Both mended

EN's fall was raised by about 40 mV: RD went from 73 to 75.5 mm of res_high_po (about
68 to 70 Mohm). The startup bench (`signoff sim crossings/aloteg_crossings.toml startup
--corner C`, every corner of that file and the sign-off's three) then put EN's fall at
1.812 V at ff_rchigh, 1.932 V at ss_rclow and 1.868 to 1.904 V at the sign-off's corners,
and EN's rise at 2.23 to 2.33 V. The rail bench at ss_cold with a 2.0 V store (ten
samples, 0 and 10 uA) still found EN high in every run, with untrimmed errors up to 1.56 %
and trimmed errors up to 0.95 %.

The start-up bench's reference point at ss_rclow was a convergence failure. At a 3.3 V
store with slow, cold devices the direct solve ran out of its default 100 iterations, gmin
and source stepping failed, and ngspice's pseudo-transient fallback landed on a state with
the core's resistor at -0.24 V. The same deck outside signoff (no HSPICE compatibility
mode) converged directly. Nodesets on the detector chain, gmin, gmin stepping, source
stepping, rshunt and noopiter left it there. `option klu` alone mended ss_rclow but moved
the failure to ss_cold (resistor at -0.25 V), and the full sign-off at 05c2d53 failed
bias_startup there: the eight-corner check before it had printed that run's figure as
missing, and it was misread. With `option itl1=2000` as well as KLU the direct solve
reaches the running core at all eight corners (the sparse solver with 2000 iterations
still missed ss_rclow), and iref_err_pct is printed in all 32 runs of the bench.
