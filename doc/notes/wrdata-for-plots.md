# Writing curves with wrdata

The plots in doc/plots/ are drawn from `wrdata` files that the ladder, load-step and stab
benches write into their run folders. Two things cost time:

- `wrdata` splits its arguments at spaces, so an expression such as
  `10u*(time ge tstep_c)` is refused. A csparam scalar written beside a transient vector
  lands in the first row, which is how `t0_c` and `tstep_c` reach the plotting script.
- In a `const` plot the scale has length 1, so `wrdata` writes one row only, and the
  ladder's 32 read-back values cannot be written from there. The script reads VOUT from
  the transient at the bench's own read times and fails if the lowest, highest or mid
  value differs from the bench's printed one by more than 1 mV.
