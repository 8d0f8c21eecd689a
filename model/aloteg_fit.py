"""Measures and fits behind the real-number model; every bad input raises ValueError."""
import math
import re

import numpy as np

# ngspice's own words for a run that went wrong, as signoff reads them
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"^Undefined parameter|Unable to open input file|could not find a valid modelname")
_FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------- logs and files

def spice_errors(text):
    """Lines of an ngspice log that make its results worthless (a failed measure is not one)."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line) and not _FAILED_MEASURE.match(line)]


def printed_values(text):
    """{name: value} of the 'name = number' lines of a log; a name whose measure failed is left out."""
    failed = {(m[1] or m[2]).lower() for m in map(_FAILED_MEASURE.match, text.splitlines()) if m}
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            failed.add(match[1].lower())
            continue
        if math.isfinite(value):
            found[match[1].lower()] = value
    return {name: value for name, value in found.items() if name not in failed}


def read_wrdata(path, columns):
    """The named columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays.

    Time must rise strictly and every value must be a finite number.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise ValueError(f"{path}: no header line starting with time")
        names = [name.lower() for name in header]
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, header has {len(names)}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    out = {"time": table[:, 0]}
    for column in columns:
        if column.lower() not in names:
            raise ValueError(f"{path}: no column {column} in {header}")
        out[column] = table[:, names.index(column.lower())]
    return out


def board_capacitance(text, subckt, element):
    """The value in farads of one capacitor of a board subcircuit (benches/board.spice)."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == element and len(words) >= 4:
            return spice_number(words[3])
    raise ValueError(f"no capacitor {element} in subcircuit {subckt}")


def spice_number(word):
    """A SPICE value with its scale suffix (10u, 47n, 1meg) as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", word.strip(), re.I)
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


# ---------------------------------------------------------------- waveform measures

def window_mean(time, wave, start, stop):
    """Time average of a waveform (trapezoids) between two times inside the run."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = np.interp(grid, time, wave)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def rising_crossings(time, wave, level=0.0, hysteresis=0.1):
    """Times at which wave rises through level, each counted only after wave has been below
    level - hysteresis, so that a wiggle at the level is not taken for a cycle."""
    armed = False
    found = []
    for k in range(1, len(wave)):
        if wave[k - 1] < level - hysteresis:
            armed = True
        if armed and wave[k - 1] < level <= wave[k]:
            found.append(time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1]))
            armed = False
    return np.array(found)


def cycle_mean(time, wave, crossings, start, stop, min_cycles=5):
    """Mean of wave over the whole cycles (between rising crossings) that lie inside start..stop."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < min_cycles + 1:
        raise ValueError(f"{max(len(inside) - 1, 0)} whole cycles between {start:g} and {stop:g} s, need {min_cycles}")
    return window_mean(time, wave, inside[0], inside[-1]), len(inside) - 1


def first_crossing(time, wave, level, start=None, stop=None, rising=True):
    """The interpolated first time in start..stop at which wave crosses level, or None."""
    lo = time[0] if start is None else start
    hi = time[-1] if stop is None else stop
    sign = 1.0 if rising else -1.0
    for k in range(1, len(time)):
        if time[k] < lo or time[k - 1] > hi:
            continue
        a, b = sign * (wave[k - 1] - level), sign * (wave[k] - level)
        if a < 0 <= b:
            return float(time[k - 1] + (-a) * (time[k] - time[k - 1]) / (b - a))
    return None


def dead_time(time, current, stop, settled):
    """The delay of a current step that would deliver the same charge by stop as the run did:
    stop - charge / settled current. It stands for the oscillator's build-up."""
    if settled <= 0:
        raise ValueError("the settled current is not positive, no build-up to measure")
    mask = time <= stop
    charge = float(np.sum(0.5 * (current[mask][1:] + current[mask][:-1]) * np.diff(time[mask])))
    return max(0.0, stop - charge / settled)


# ---------------------------------------------------------------- harvest

def harvest_points(data, windows, hysteresis=0.1):
    """Store current (doubler output less D1's well loss) and store voltage for each window
    of a stepped-store run. windows: [(start, stop)] in seconds. Returns [(v_store, i_store)]."""
    crossings = rising_crossings(data["time"], data["v(gate)"], 0.0, hysteresis)
    net = data["i_store"] - data["i_well"]
    points = []
    for start, stop in windows:
        current, _ = cycle_mean(data["time"], net, crossings, start, stop)
        points.append((window_mean(data["time"], data["v(vstore)"], start, stop), current))
    return points


def fit_norton(points, floor=0.05e-6):
    """Least-squares fit of the harvest's store current to a Norton source whose short-circuit
    current and conductance are straight lines in the EMF:

        i = (i_sc0 + i_sc1 * emf) - (g0 + g1 * emf) * v_store

    points: [(emf, v_store, i_store)]. Points at or below floor (the doubler not conducting)
    are left out. Returns dict(i_sc0, i_sc1, g0, g1, rms)."""
    used = [(e, v, i) for e, v, i in points if i > floor]
    if len({e for e, _, _ in used}) < 2 or len({v for _, v, _ in used}) < 2 or len(used) < 5:
        raise ValueError(f"{len(used)} harvest points above {floor:g} A: too few to fit the EMF and store dependence")
    emf, v, i = (np.array(column, dtype=float) for column in zip(*used))
    basis = np.column_stack([np.ones_like(emf), emf, -v, -emf * v])
    solution, *_ = np.linalg.lstsq(basis, i, rcond=None)
    residual = basis @ solution - i
    i_sc0, i_sc1, g0, g1 = (float(x) for x in solution)
    return {"i_sc0": i_sc0, "i_sc1": i_sc1, "g0": g0, "g1": g1, "rms": float(np.sqrt(np.mean(residual ** 2)))}


def error_pct(model, transistor):
    """Model against transistors, in % of the transistor figure."""
    if not transistor > 0:
        raise ValueError(f"transistor current {transistor!r} is not positive")
    return abs(model - transistor) / transistor * 100.0


# ---------------------------------------------------------------- regulator

def line_through(x, y):
    """Slope and intercept of the least-squares line through points (at least two distinct x)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise ValueError("a line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def threshold_line(points, name):
    """For a current that rises with the store above a threshold, i = g * (v - v0): the
    conductance g and threshold v0 of the line through [(v, i)]. g must be positive."""
    slope, intercept = line_through(*zip(*points))
    if slope <= 0:
        raise ValueError(f"{name}: current does not rise with the store ({slope:g} A/V)")
    return slope, -intercept / slope


def rail_load(time, vout, start, stop, c_out):
    """The rail's own load as a resistance, from VOUT's decay on the output capacitor while
    nothing drives it: R = mean VOUT / (C_out * |dVOUT/dt|)."""
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 5:
        raise ValueError("too few points for the rail's decay")
    slope, _ = line_through(time[mask], vout[mask])
    if slope >= 0:
        raise ValueError(f"VOUT does not decay while the pass is off ({slope:g} V/s)")
    return float(np.mean(vout[mask]) / (c_out * -slope))
