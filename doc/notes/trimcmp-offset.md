# Trim comparator offset: the load, not the pair

An earlier sizing (pair 40/8, two-high 8/20 PMOS load stacks) gave 1.13 mV sigma and
-3.27 mV worst over 20 mismatch samples at tt, against the 3 mV budget, because the
weak-inversion PMOS load reaches the input at about gm_p / gm_n = 1. Each load side is now
a stack of four 16/20 devices, which keeps W/L at 1/5 and so the headroom at VDDT 1.6 V,
with an 80/8 pair: 0.74 mV sigma and 1.81 mV worst over 20 samples at each corner.

A single 40 um long PMOS was tried first and has no model: the kit's g5v0d10v5 PMOS bins
stop at L 20.2 um, so long loads are stacks of 20 um devices.
