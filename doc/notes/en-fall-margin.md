# EN's fall at ss_cold

EN fell at 1.948 V at ss_cold, against the 1.95 V limit of its row. We moved 2 Mohm from
RD to RH (RD 20.5 to 18.5 mm, RH 21.5 to 23.5 mm of res_high_po), which gives 1.914 V at
ss_cold, and EN still rises at 2.086 V at ff_hot. A threshold built only from Vth spread
+0.18/-0.25 V over the corners; the PTAT I R term (about 37 Mohm at 20 nA) cancels enough
of it for the hysteresis to fit.

The same change left the low-store stability bench without a figure at ss_cold: its
operating point at EN's fall plus 20 to 40 mV converged into the EN-low state.

The low-store bench now comes down from 3.3 V to EN's fall plus 40 mV, holds 2 ms, checks
that EN is high, and takes every node's voltage at the end of the hold as the operating
point's nodeset. At ss_cold it prints 58.3 degrees at a 1.966 V store.

The stab bench then used a fixed EN-high nodeset. In the full sign-off run its operating
point at ss_cold and a 2.0 V store came up with EN low (EN 17 nV, VOUT -1.6 V at 10 uA),
so no phase margin was printed at 0, 1 and 10 uA there. The stab bench now takes its
operating point from the shared descent (benches/instore.spice, R19), as stablow does.
