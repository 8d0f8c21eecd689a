# Trim bench: a stall at one clock edge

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
