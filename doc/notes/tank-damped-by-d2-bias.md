# Tank would not start: D2's gate bias damped it

The first doubler biased D2's gate from a replica that leaked about 1.4 uA at X = 0. Through
C1 that current loaded GATE, and the tank never rang up from the EMF edge (harvest bench,
tt, 40 mV). We made the replica 1:20 against D2, so D2 now leaks about 7 nA while X is
high, and the oscillation builds in about 60 us at 40 mV.
