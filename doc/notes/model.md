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
(6.49 against 6.14 ms at tt in `.ci/run` at f85f609). Fed by a DC current, the model's regulator bursts between
EN's thresholds (2.28 and 1.93 V at tt). In the transistor circuit the store sits near
1.97 V and VOUT rises a little every oscillator cycle, so the model's store sits higher
while the rail charges and its harvest is about 3 % lower there.

EN's fall reads 1.926 V at tt in the model's regulator run (0.1 V/ms descent) and 1.892 V
in the startup bench (0.28 V/ms ramp), so the fall moves with the rate of descent. Both
are inside the 1.8 to 1.95 V row.

## Regulator parameters

The model bench's fitted regulator figures in `.ci/run` at f85f609 (transistor runs of the
regulator at each corner; the trim select with its keepers): the store at which the bias
starts, EN's rise and fall, the clamp's knee, the LDO's dropout and regulated VOUT, the
regulator's store current at 2.0 V with the rail down (iq_off) and up (iq_on), its pass
current limit at 2.0 V, the resistance that discharges the rail once EN has fallen, and the model's cold start at 50 mV
and store time to 2.0 V at 40 mV. The drain with the rail down is sampled at 1.5 and 2.0 V
only; the band from 2.0 V to EN's rise is measured by the start40 bench, outside CI
(doc/start40.md).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| v_bias_on_v | 0.98218 | 1.076 | 0.86875 |
| v_en_rise_v | 2.2815 | 2.274 | 2.2815 |
| v_en_fall_v | 1.9266 | 1.939 | 1.9008 |
| v_knee_v | 3.2852 | 3.2845 | 3.2851 |
| v_drop_v | 0.37219 | 0.31713 | 0.35052 |
| v_reg_v | 1.2028 | 1.2008 | 1.2031 |
| iq_off_2v_ua | 0.2396 | 0.2051 | 0.2906 |
| iq_on_2v_ua | 0.3652 | 0.3407 | 0.3969 |
| i_limit_2v_ua | 37.42 | 31.58 | 44.2 |
| r_rail_mohm | 8.032 | 8.735 | 7.242 |
| t_rail_ms | 6.4945 | 6.4625 | 6.921 |
| t_store_ms | 3.5285 | 3.4735 | 3.8105 |
