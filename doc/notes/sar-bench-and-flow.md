# The trim SAR's bench and flow

## Settle count one bit short

The self-checking bench (tests/sar/) runs the SAR at SETTLE = 32, the product value, and
at SETTLE = 31. At 31 every trim failed, as did every trim at 7 and 15, while 8, 16 and
32 passed. The count runs up to SETTLE + 1, and `$clog2(SETTLE + 1)` bits could not hold
that value when SETTLE + 1 is a power of two, so the count wrapped to 0 and each bit was
decided one cycle after its code step. The width is now `$clog2(SETTLE + 2)`. At 32 the
counter is 6 bits either way and Yosys gives the same 89 cells. The transistor trim bench
at tt still gives the sweep's code with the fix (code_err 0, sar_n = sweep_n = 16).

## Bench faults met on the way

- The comparator model used a plain delayed assignment. An answer still pending from a
  slow-path trim (about 940 us) landed after the next trim's faster answers and held cmp
  low, which gave 4 false failures. The model's comparator now changes only once its
  input has held for the delay.
- The wait for done ended at once because done from the previous trim was still high
  (70 false failures). The bench looks at done only from the third edge on, where the
  search begins.
- 82 trims take 0.57 s of simulated time, more than a first limit of 0.4 s. The limit is
  2 s and ends in `$fatal`, so no figure is printed.

## Flow

With PLACE_DENSITY 0.5 the global placer warned (GPL-0302) that the density is below the
56 % utilization of the fixed 60 um die, so it is 0.65.
