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

The start-up bench's reference point at ss_rclow was a solver effect. The same deck,
run by ngspice outside signoff, converged to the running core (78 mV across RB), and
inside signoff, whose .spiceinit sets the HSPICE compatibility mode, the sparse solver
landed on the -0.24 V state every time. Nodesets on the detector chain, gmin, gmin
stepping, source stepping, rshunt and noopiter left it there. With `option klu` ahead of
the point it converges to the running core at all eight corners, and iref_err_pct is
printed at every one.
