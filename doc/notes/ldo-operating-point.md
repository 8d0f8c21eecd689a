# LDO benches: operating point and the board's sources

A plain `tran` began from an operating point with VREF at 0 (the board's PWL starts at 0),
so VOUT went to -0.58 V and overshot for milliseconds. The benches now take `op` first and
run `tran uic` from it. `uic` keeps VOUT but disturbs the detector's small nodes, so the
store is held at 3.3 V for 0.3 to 1 ms before it comes down.

The operating point with a current-sink load failed its gmin and source stepping when the
pass gate's nodeset was VSTORE - 0.7 V. VSTORE - 1.0 V converges.
