# EN's fall under mismatch

The first full run with the PTAT detector (ten fixed-seed samples, every corner) had 16
of the 120 rail runs without a figure: at a 2.0 V store, samples 4, 5, 8 and 9 had EN low.
The startup bench with ten samples at tt put EN's fall between 1.546 and 2.010 V (rise
1.750 to 2.296 V). The threshold is Vsg + 0.8 I RD with I RD = n Ut ln 8 RD/RB, so the
core's mismatch (MN1 against MN2, MP3 against MP4) reaches it amplified about 12 times,
and the comparison's own mirrors (MPC against MPD, MNC against MN1, all 10 to 80 um2 in
weak inversion) add 5 to 8 % of the 1 V PTAT term. The kit's Avt is 8.2 mV um (NMOS) and
12 mV um (PMOS) for these devices.

Attempts (startup bench, schematic):
1. Every device of the core, its copies and the comparison at the same W/L with L 20
   (MN1 25/20, MP3 50/20, MPD 100/20): EN's fall over the ten samples at tt 1.815 to
   1.920 V, nominal 1.896 / 1.918 / 1.861 V (tt / ss_cold / ff_hot). The larger kick at
   ss_cold charged bias-good while the inverters after et sat below their supply range at a
   1 V store, so EN pulsed high at 0.999 V (en_rise failed).
2. As 1 with a weaker bias-good copy (0.42/20) and 200 fF on bg: EN still pulsed at
   0.998 V, and the start-up row lost two points at ss_cold. Dropped.
3. Only the comparison enlarged (MPD 100/20, MPC 62.5/20, MNC 5/8) with the small core:
   nominal fall 2.100 V at tt (MNC no longer half of MN1) and 1.83 to 2.30 V over the
   samples. Dropped.
4. As 1 with 200 fF on et (512 fF held EN's fall down to 1.783 V at ss_cold): EN rises at
   2.254 / 2.260 / 2.257 V and falls at 1.867 / 1.853 / 1.826 V, and the rail bench met both
   rows over 20 runs at each of tt, ss_cold and ff_hot at a 2.0 V store. Kept.

The benches' descent into the EN-high state also matters. At 1 V/ms the displacement
current of the detector chain's poly (about 2.5 pF on 68 Mohm) lowers the chain current by
about 15 %, so EN fell about 0.1 V early. The shared descent (benches/instore.spice) now
comes down at 1 V/ms to 0.5 V above the bench's store and at 0.1 V/ms for the rest.
