# Rail bench: DC sweeps lose EN's state

A DC sweep of the 32 codes, even in 0.1 V store steps, fell into EN-low or non-physical
states inside EN's hysteresis, at about 1 s a point. The rail bench now steps the fuse
code with PWL sources in one transient, so the detector keeps its history, and each rail
run takes about 30 s.
