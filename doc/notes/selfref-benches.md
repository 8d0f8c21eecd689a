# The benches of the self-referenced mode and power good: failures and fixes

Runs: `signoff sim signoff/aloteg.toml BENCH --corner C` on the schematic blocks with the
extracted LDO core, unless named otherwise.

- Power good's bench forced 1 uA into PGOOD throughout. With PGOOD high that current ran
  through its pull-up into VOUT, which only the string unloads, and the rail's settled value
  read 1.304 V at tt. The 1 uA now flows only while VOUT is below 1.0 V or forced.
- Its first low-state window began where the store passed 1.2 V. At ss_cold no gate driven
  from a 1.2 to 1.6 V store turns on, PGOOD's pull-down with them, and PGOOD read 0.90 V
  while VOUT rose from 0. The low states are now read from a
  1.6 V store, the lowest at which the macro's references are valid (architecture 8.2), and
  the brown-out ends at 1.6 V: 5.2 mV at ss_cold.
- The self-referenced clamp bench first ran each reference from the clamp's current-fed
  store. At ff_hot about one operating point in four of the trim search landed with the
  reference in its zero state, and the search, reading VREFI near 0 as low, kept the bit:
  codes came out 2 to 3 steps high and VREFI 1.6 to 2% high at 70 C. The references now run
  from a 3.3 V source of their own (VREFI moves 0.16% over 1.75 to 3.3 V), and a zero state
  at any pass voids the run's figures; every sample at every corner then gave a figure.
- The self-referenced rail bench's tester held the store 2.5 ms before its search to save
  run time; at ss_cold 7 of 40 runs read the rail at a 3.3 V store before it was up
  (`.ci/run` at bb7a360). It holds 4 ms again.
- The self-referenced power-good bench at ff_hot on the first wiring: in 3 of 10 runs the
  rail had not settled at t1 (once at 0.75 V, once 4% high after a start on an unsettled
  VREFI) and no trip was found. With the REFOK timer of doc/notes/reference-good-timer.md
  every run gave a trip in `.ci/run` at 13b4b03.
