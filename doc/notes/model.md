# The real-number model and its fit

The model bench (`model/run.sh`) characterizes the blocks at its corner, fits the model,
and runs it. Failures met while building it:

- **Grid windows ran into the next step.** At 50 mV with a 0.3 to 0.8 V store, D1 and D2
  conduct for most of each cycle, C1 loads the tank and f falls from about 105 to 67 kHz.
  A fixed count of 16 cycles ran past the next store step and read 0.46 V and 20.4 uA for
  the 0.3 V level. Each window now runs from 0.2 ms after its step to the level's end and
  keeps only whole cycles.
- **A wiggle was counted as a cycle.** `meas when v(gate)=0 rise=N` took a wiggle at 0 V
  for a cycle at 50 mV and 1.8 V, and read 108 kHz and 14.89 uA instead of 94.6 kHz and
  15.53 uA. The crossings are now found in Python with 0.1 V of hysteresis.
- **The reused stab deck stopped** with "unknown subckt aloteg_trimsel", because a command
  bench's netlist holds only the cells in its `cell` list. The trim select and comparator
  are now in that list.
- **The trace file landed in the project root,** because vvp ran from there. vvp now runs
  in `$SIGNOFF_DIR`.
- A looser `reltol=1e-3` halved the regulator run (41 to 23 s) and left EN's thresholds
  the same, but the run stays at the sign-off's 1e-4.

## Model against the transistors

The model's t_rail reads 3 to 8 % longer than the whole-circuit transistor cold start
(6.56 against 6.25 ms at tt). Fed by a DC current, the model's regulator bursts between
EN's thresholds (2.28 and 1.93 V at tt). In the transistor circuit the store sits near
1.97 V and VOUT rises a little every oscillator cycle, so the model's store sits higher
while the rail charges and its harvest is about 3 % lower there.

EN's fall reads 1.926 V at tt in the model's regulator run (0.1 V/ms descent) and 1.892 V
in the startup bench (0.28 V/ms ramp), so the fall moves with the rate of descent. Both
are inside the 1.8 to 1.95 V row.
