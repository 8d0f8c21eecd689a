#!/usr/bin/env python3
"""Figures of the whole-circuit bench (benches/system.spice) from its waveform file.

The deck writes system.dat in $SIGNOFF_DIR with wrdata (wr_singlescale, wr_vecnames):
a header line of names, then rows of numbers: time, v(vout), v(vstore), ibias_na.

Printed figures:
  t_rail_ms        the time after which VOUT stays within 1.104 to 1.296 V to the end of the
                   run, counted from the first time VOUT passes 1.14 V with the bias running
                   (bias current at least half of its value at the end of the run)
  rail_err_pct     |mean VOUT over the last 100 us - 1.2 V| / 1.2 V, in %
  vout_peak_v      VOUT's highest value in the run
  ib_at_rail_na    the bias current at t_rail
  t_store_2v_ms    the first time the store passes 2.0 V
A figure that can't be found is printed as 'name = failed', which fails its row.
A missing or garbled file exits non-zero with no figure.
"""
import math
import os
import sys

LO, HI, PASS, NOMINAL = 1.104, 1.296, 1.14, 1.2


def read(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    want = {"time": None, "v(vout)": None, "v(vstore)": None, "ibias_na": None}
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


def figures(time, vout, vstore, ibias):
    found = {"vout_peak_v": max(vout)}
    window = [v for t, v in zip(time, vout) if t >= time[-1] - 100e-6]
    found["rail_err_pct"] = abs(sum(window) / len(window) - NOMINAL) / NOMINAL * 100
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
