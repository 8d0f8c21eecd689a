# GATE limiter: wells and width

With each limiter device's n-well tied to its own stack node, GATE's negative half (about
5 V below VSS) forward-biased the well to substrate junction and held GATE near -0.6 V.
All limiter n-wells now share one floating node that charges to about GATE's positive
peak less a diode drop.

At W 80 um the limiter let GATE reach 5.30 V at 150 mV (surplus bench, tt). W 400 um on
all seven devices gives 4.77 V at tt. At ss_cold it still reaches 5.16 V, so the knee
needs another device in the positive stack.

This was mended later by putting the stack's bottom two devices in wells on their own
sources: 4.58 V at ss_cold (doc/notes/harvest-at-the-corners.md).
