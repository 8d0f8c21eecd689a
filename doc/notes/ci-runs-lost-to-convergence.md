# Runs lost in CI: a stalled trim run and a start-up operating point

`.ci/run` on a clean clone of af40dfa failed the aloteg configuration: the trim bench's run
at tt had not finished after its 20 minutes (ss_cold and ff_hot took about 13 minutes each
on the loaded machine; the signed-off run at 3350353 took 14.4 minutes for its longest).
Run alone, the tt deck advanced at about 20 s per ms of transient up to 7.5 ms, then stayed
at 7.53797 ms, a falling clock edge during the SAR's last trial, printing the same time
point over a thousand times before it went on (the whole run took about 20 minutes).
Nothing in the circuit moved there (VOUT 1.2062 V, CMP high, EN high).

Runs to 7.7 ms under the sign-off's ngspice set-up (ngbehavior=hsa): the default
trapezoidal rule stalled at the same point; `option method=gear` took 105 s and
`option rshunt=1e13 gminsteps=0` 144 s. The bench now runs its transient under Gear (as the
clamp bench's ramp does): `signoff sim signoff/aloteg.toml trim --corner tt` took 272 s
and printed the same SAR code, sweep code and code error (16, 16, 0) as before.

The same clean-clone run (of 41633b3, after the clamp's excess sink was halved) also lost
the start-up bench's operating point at a 3.3 V store: at tt (three runs) and at ss_cold
(sample 5) gmin and source stepping failed and the transient operating point settled with
the bias core dead (rs at -0.22 V), so no iref_err_pct or EN threshold was printed. The
bench's nodeset for the clamp still held the old clamp's node voltages; without it the
point converged, and with the new clamp's values read from that point (and KD's node) every
case that had failed converged without stepping. `signoff sim signoff/aloteg.toml startup`
at each corner then printed every row (only the EN-fall rows in pending miss).
