# Harvest at the corners

The first cut delivered 7.67 uA at 50 mV at ff_hot against the 8 uA row. The largest loss
was the native switch: its on-resistance took about 35 uW of the 141 uW drawn from the EMF
at 50 mV. Widening it from 1 mm to 3 mm (300 fingers of 10 um at L 0.9) took ff_hot to
12.8 uA with the same doubler. D1 dropped 0.98 V as a diode-connected PMOS; biasing its gate
from a replica ten times its width cut the drop to 0.45 V (12.9 to 14.5 uA at tt). The
stronger pump pulled X down to -0.43 V at ff_hot and D2's junction share rose to 0.95 %;
shrinking D2's replica from 20 to 5 times its width brought it back to 0.21 %. Both
replicas now share one 10 Mohm resistor in a single chain from the store.

Attempts on harvest_50mv (50 mV at tt / ss_cold / ff_hot, harvest bench, schematic):
1. 3 mm switch, D1 gate-biased, D2 replica 20x: 14.38 / 14.80 / 13.66 uA, but D2's share
   0.95 % at ff_hot.
2. D2 replica 10x: 13.74 uA at ff_hot, share 0.44 %.
3. D2 replica 5x, with the final limiter: 14.50 / 14.87 / 13.54 uA (40 mV: 9.78 / 10.14 /
   9.20 uA), share 0.21 %.

Where the power goes at tt, 50 mV, store held at 2.0 V (a separate accounting deck, not
kept): 141.3 uW from the EMF, 63.9 uW in the TEG's 8 ohm, 34.2 uW in the switch, 11.8 uW
in the doubler, 2.0 uW in the windings, 0.07 uW in the limiter and 29.2 uW (20.6 %) into
the store.

The drain rang at 80 to 115 MHz through the whole off phase (the primary's leakage
inductance against DRN's few pF), which forced 1 ns steps: 95 s a harvest run and most of
the 27 minute surplus run. A 10 pF and 360 ohm snubber on DRN damps it; the store current
moved from 8.569 to 8.566 uA and the runs became 17 to 20 times faster.

The limiter's positive stack let GATE reach 5.16 V at ss_cold through body effect. Its
bottom two devices now sit in wells on their own sources (the second one cannot, because
its source follows GATE to -0.63 V at ff_hot), which gives 4.575 V at ss_cold. Attempts:
all devices 800 um wide in the floating well, +4.99 / -4.70 V; the bottom three in own
wells, +4.28 / -4.90 V but a well at -0.63 V at ff_hot (rejected); the final stack,
4.575 V.

The surplus run stops itself in 0.25 ms slices once VOUT, the store's ripple band and
GATE's peak have each held still against the slice before (5 mV, 2 mV and 2 mV), with a
12 ms limit that prints no figure. A 10 mV flatness test of the store alone never settled,
because one pump cycle's charge is 10 to 20 mV on 22 nF. At 150 mV the doubler delivers 25
to 47 uA, not the 200 uA the plan assumed, and the store reaches the clamp after 5.5 to
9 ms.

In ngspice's control language `let x = (a > b)` writes a file named after the right-hand
side, since `>` is read as a redirection; use `gt` and `lt`.
