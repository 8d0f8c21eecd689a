#!/usr/bin/env python3
"""Figures of the whole-circuit bench (benches/system.spice) from its waveform file.

The deck writes system.dat in $SIGNOFF_DIR with wrdata (wr_singlescale, wr_vecnames):
a header line of names, then rows of numbers: time, v(vout), v(vstore), ibias_na, v(pgood).

Printed figures:
  t_rail_ms        the time after which VOUT stays within 1.104 to 1.296 V to the end of the
                   run, counted from the first time VOUT passes 1.14 V with the bias running
                   (bias current at least half of its value at the end of the run)
  rail_err_pct     |mean VOUT over the last 100 us - 1.2 V| / 1.2 V, in %
  vout_peak_v      VOUT's highest value in the run
  vout_peak_pct    how far that peak stands above VOUT's settled value (the mean over the last
                   100 us), in % of the settled value
  ib_at_rail_na    the bias current at t_rail
  t_store_2v_ms    the first time the store passes 2.0 V
  pgood_delay_ms   PGOOD's rise (through 0.6 V) after VOUT first passes 1.14 V, negative if it
                   rose before; failed if PGOOD stood above 0.1 V while VOUT was below 1.104 V,
                   never rose, or fell below 0.6 V again before the end
A figure that can't be found is printed as 'name = failed', which fails its row.
A missing or garbled file exits non-zero with no figure.
"""
import math
import os
import sys

LO, HI, PASS, NOMINAL = 1.104, 1.296, 1.14, 1.2
PG_LOW, PG_HIGH = 0.1, 0.6


def read(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    want = {"time": None, "v(vout)": None, "v(vstore)": None, "ibias_na": None, "v(pgood)": None}
    for key in want:
        if key not in names:
            raise ValueError(f"{path}: no column {key} in {lines[0]}")
        want[key] = names.index(key)
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        values = [float(words[want[key]]) for key in want]
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} rows, too short for a run")
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not rise")
    return [list(column) for column in zip(*rows)]


def first_rise(time, wave, level, start=0):
    """The interpolated time at which wave first reaches level at or after index start."""
    for i in range(max(start, 1), len(wave)):
        if wave[i - 1] < level <= wave[i]:
            return time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1]), i
    if start == 0 and wave[0] >= level:
        return time[0], 0
    return None, None


def pgood_delay(time, vout, pgood):
    """PGOOD's rise after VOUT first passes 1.14 V (s), or None if PGOOD broke its rule."""
    if any(v < LO and p > PG_LOW for v, p in zip(vout, pgood)):
        return None
    t_pass, _ = first_rise(time, vout, PASS)
    t_good, i_good = first_rise(time, pgood, PG_HIGH)
    if t_pass is None or t_good is None:
        return None
    if any(p < PG_HIGH for p in pgood[i_good:]):
        return None
    return t_good - t_pass


def figures(time, vout, vstore, ibias, pgood):
    found = {"vout_peak_v": max(vout)}
    window = [v for t, v in zip(time, vout) if t >= time[-1] - 100e-6]
    settled = sum(window) / len(window)
    found["rail_err_pct"] = abs(settled - NOMINAL) / NOMINAL * 100
    found["vout_peak_pct"] = (max(vout) - settled) / settled * 100 if settled > 0 else None
    delay = pgood_delay(time, vout, pgood)
    found["pgood_delay_ms"] = None if delay is None else delay * 1e3
    t2, _ = first_rise(time, vstore, 2.0)
    found["t_store_2v_ms"] = None if t2 is None else t2 * 1e3
    ib_end = ibias[-1]
    running = [ib >= 0.5 * ib_end and ib_end > 0 for ib in ibias]
    start = None
    for i in range(1, len(vout)):
        if vout[i] >= PASS and running[i]:
            start = i
            break
    if start is None or not LO <= vout[-1] <= HI:
        found["t_rail_ms"] = None
        found["ib_at_rail_na"] = None
        return found
    settle = start
    for i in range(len(vout) - 1, start - 1, -1):
        if not LO <= vout[i] <= HI:
            settle = i + 1
            break
    found["t_rail_ms"] = time[settle] * 1e3
    found["ib_at_rail_na"] = ibias[settle]
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = read(os.path.join(folder, "system.dat"))
    except (OSError, ValueError) as error:
        print(f"system post: {error}", file=sys.stderr)
        return 1
    for name, value in figures(*columns).items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
