"""Tests of benches/post/system.py, the whole-circuit bench's measurement."""
import pathlib
import subprocess
import sys

import pytest

POST = pathlib.Path(__file__).resolve().parents[1] / "benches" / "post" / "system.py"
sys.path.insert(0, str(POST.parent))
import system  # noqa: E402


def wave(points, step=10e-6, end=20e-3):
    """Piecewise-linear waveform through (time, value) points, sampled every step."""
    times = [i * step for i in range(int(round(end / step)) + 1)]
    out = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                out.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            out.append(points[-1][1])
    return times, out


def write(folder, time, vout, vstore, ibias, pgood=None, header="time v(vout) v(vstore) ibias_na v(pgood)"):
    if pgood is None:
        pgood = [0.0] * len(time)
    lines = [header] + [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e} {d:.9e}"
                        for t, a, b, c, d in zip(time, vout, vstore, ibias, pgood)]
    (folder / "system.dat").write_text("\n".join(lines) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return done.returncode, values


def test_overshoot_then_settle(tmp_path):
    # VOUT passes 1.14 V at 5 ms, overshoots to 1.30 V at 6 ms, is back under 1.296 V
    # just after 6 ms and stays: t_rail is the last exit from the window, about 6.04 ms.
    time, vout = wave([(0, 0), (5e-3, 1.14), (6e-3, 1.30), (7e-3, 1.20), (20e-3, 1.20)])
    _, vstore = wave([(0, 0), (3e-3, 2.0), (4e-3, 2.5), (20e-3, 2.5)])
    ibias = [20.0] * len(time)
    write(tmp_path, time, vout, vstore, ibias)
    code, values = run(tmp_path)
    assert code == 0
    assert float(values["t_rail_ms"]) == pytest.approx(6.05, abs=0.03)
    assert float(values["vout_peak_v"]) == pytest.approx(1.30, abs=1e-3)
    assert float(values["t_store_2v_ms"]) == pytest.approx(3.0, abs=0.02)
    assert float(values["rail_err_pct"]) == pytest.approx(0.0, abs=0.01)


def test_bias_must_run(tmp_path):
    # VOUT is in the window from 2 ms, but the bias starts only at 4 ms.
    time, vout = wave([(0, 0), (2e-3, 1.19), (20e-3, 1.19)])
    _, vstore = wave([(0, 2.5), (20e-3, 2.5)])
    ibias = [0.0 if t < 4e-3 else 20.0 for t in time]
    write(tmp_path, time, vout, vstore, ibias)
    _, values = run(tmp_path)
    assert float(values["t_rail_ms"]) == pytest.approx(4.0, abs=0.02)
    assert float(values["ib_at_rail_na"]) == pytest.approx(20.0)
    assert float(values["rail_err_pct"]) == pytest.approx(100 * 0.01 / 1.2, rel=1e-3)


@pytest.mark.parametrize("first,second", [(1.31, 1.09), (1.09, 1.31)])
def test_last_exit_wins_either_side(tmp_path, first, second):
    # Two excursions out of the window, high then low and low then high: the later one counts.
    time, vout = wave([(0, 0), (2e-3, 1.2), (3e-3, first), (4e-3, 1.2), (8e-3, second),
                       (9e-3, 1.2), (20e-3, 1.2)])
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time))
    _, values = run(tmp_path)
    # the window is re-entered a little after 8 ms in both orders, never near 3 ms
    assert 8.0 < float(values["t_rail_ms"]) < 8.8


def test_ends_outside_fails(tmp_path):
    time, vout = wave([(0, 0), (2e-3, 1.2), (15e-3, 1.2), (16e-3, 1.0), (20e-3, 1.0)])
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time))
    code, values = run(tmp_path)
    assert code == 0 and values["t_rail_ms"] == "failed"
    assert float(values["rail_err_pct"]) == pytest.approx(100 * 0.2 / 1.2, rel=1e-3)


def test_missing_file_fails(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and values == {}


def test_garbled_file_fails(tmp_path):
    time, vout = wave([(0, 0), (20e-3, 1.2)])
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time))
    text = (tmp_path / "system.dat").read_text().splitlines()
    text[50] = "1.0e-3 nonsense 2.5 20"
    (tmp_path / "system.dat").write_text("\n".join(text))
    code, values = run(tmp_path)
    assert code != 0 and values == {}


def test_missing_column_fails(tmp_path):
    time, vout = wave([(0, 0), (20e-3, 1.2)])
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time), header="time v(vout) v(vstore) other v(pgood)")
    code, values = run(tmp_path)
    assert code != 0 and values == {}


def test_missing_pgood_column_fails(tmp_path):
    time, vout = wave([(0, 0), (20e-3, 1.2)])
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time),
          header="time v(vout) v(vstore) ibias_na other")
    code, values = run(tmp_path)
    assert code != 0 and values == {}


def ramp_to_good(rise_at):
    """VOUT 0 to 1.2 V over 2 to 6 ms (1.14 V at 5.8 ms); PGOOD steps to VOUT at rise_at."""
    time, vout = wave([(0, 0), (2e-3, 0), (6e-3, 1.2), (20e-3, 1.2)])
    pgood = [v if t >= rise_at else 0.0 for t, v in zip(time, vout)]
    return time, vout, pgood


@pytest.mark.parametrize("rise_at, delay", [(6.1e-3, 0.3), (7.0e-3, 1.2)])
def test_pgood_delay_known(tmp_path, rise_at, delay):
    # 0.3 and 1.2 ms after VOUT passes 1.14 V at 5.8 ms: a factor of 2 or a swapped edge shows
    time, vout, pgood = ramp_to_good(rise_at)
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time), pgood)
    _, values = run(tmp_path)
    assert float(values["pgood_delay_ms"]) == pytest.approx(delay, abs=0.02)
    assert float(values["vout_peak_pct"]) == pytest.approx(0.0, abs=0.01)


def test_pgood_high_too_early_fails(tmp_path):
    # PGOOD follows VOUT from the start, so it stands above 0.1 V while VOUT is below 1.104 V
    time, vout = wave([(0, 0), (2e-3, 0), (6e-3, 1.2), (20e-3, 1.2)])
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time), list(vout))
    _, values = run(tmp_path)
    assert values["pgood_delay_ms"] == "failed"


def test_pgood_falls_before_end_fails(tmp_path):
    time, vout, pgood = ramp_to_good(6.1e-3)
    pgood = [0.0 if t > 15e-3 else p for t, p in zip(time, pgood)]
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time), pgood)
    _, values = run(tmp_path)
    assert values["pgood_delay_ms"] == "failed"


def test_peak_above_settled(tmp_path):
    # peak 1.26 V over a settled 1.20 V: 5%
    time, vout = wave([(0, 0), (5e-3, 1.26), (6e-3, 1.20), (20e-3, 1.20)])
    write(tmp_path, time, vout, [2.5] * len(time), [20.0] * len(time))
    _, values = run(tmp_path)
    assert float(values["vout_peak_pct"]) == pytest.approx(5.0, abs=0.01)
