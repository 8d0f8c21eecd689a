"""Tests of the model bench's measures, fit and real-number model (model/)."""
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import aloteg_fit as fit  # noqa: E402
import characterize  # noqa: E402


def square_cycles(frequency=100e3, cycles=40, points=200, amplitude=2.0):
    """A GATE-like sine and a store current that flows only in the positive half cycle."""
    time = np.linspace(0.0, cycles / frequency, cycles * points + 1)
    gate = amplitude * np.sin(2 * np.pi * frequency * time)
    current = np.where(gate > 0, 3e-6, 0.0)
    return time, gate, current


# ---------------------------------------------------------------- crossings and means

def test_rising_crossings_ignore_a_wiggle():
    time = np.linspace(0, 3e-5, 3001)
    gate = np.sin(2 * np.pi * 1e5 * time)
    # a 20 mV wiggle across zero just after the second rising crossing
    gate[(time > 1.001e-5) & (time < 1.003e-5)] = -0.02
    found = fit.rising_crossings(time, gate, 0.0, 0.1)
    assert len(found) == 2
    assert found == pytest.approx([1e-5, 2e-5], abs=5e-8)


def test_cycle_mean_takes_whole_cycles_only():
    time, gate, current = square_cycles()
    crossings = fit.rising_crossings(time, gate)
    # a window of 10.5 cycles: a plain time average would read 1.57 uA, whole cycles 1.5 uA
    mean, cycles = fit.cycle_mean(time, current, crossings, 0.95e-4, 2.0e-4)
    assert cycles == 10
    assert mean == pytest.approx(1.5e-6, rel=2e-3)


def test_cycle_mean_needs_enough_cycles():
    time, gate, current = square_cycles(cycles=4)
    with pytest.raises(ValueError):
        fit.cycle_mean(time, current, fit.rising_crossings(time, gate), 0.0, time[-1])


def test_first_crossing_takes_the_first_of_unequal_crossings():
    time = np.linspace(0, 4, 401)
    # two rising crossings of 1.0: a small one at t = 1 and a big one at t = 3, and the reverse
    small_first = np.interp(time, [0, 1, 1.5, 2.5, 3, 4], [0, 1, 0, 0, 1, 5])
    big_first = np.interp(time, [0, 1, 1.5, 2.5, 3, 4], [0, 5, 0, 0, 1, 1.1])
    assert fit.first_crossing(time, small_first, 1.0) == pytest.approx(1.0, abs=1e-6)
    assert fit.first_crossing(time, big_first, 1.0) == pytest.approx(0.2, abs=1e-6)
    assert fit.first_crossing(time, big_first, 1.0, start=2.0) == pytest.approx(3.0, abs=1e-6)
    falling = fit.first_crossing(time, small_first, 0.5, rising=False)
    assert falling == pytest.approx(1.25, abs=1e-6)
    assert fit.first_crossing(time, small_first, 9.0) is None


def test_dead_time_of_a_ramp():
    # a current that ramps from 0 to 10 uA over 100 us and then holds: the equivalent
    # step comes 50 us late
    time = np.linspace(0, 1e-3, 10001)
    current = np.minimum(time / 100e-6, 1.0) * 10e-6
    assert fit.dead_time(time, current, 1e-3, 10e-6) == pytest.approx(50e-6, rel=1e-3)
    with pytest.raises(ValueError):
        fit.dead_time(time, current, 1e-3, 0.0)


def test_harvest_points_subtract_the_well():
    time, gate, current = square_cycles()
    data = {"time": time, "v(gate)": gate, "v(vstore)": np.full_like(time, 1.8),
            "i_store": current, "i_well": np.full_like(time, 0.25e-6)}
    (v_store, i_store), = fit.harvest_points(data, [(0.5e-4, 3.5e-4)])
    assert v_store == pytest.approx(1.8)
    assert i_store == pytest.approx(1.25e-6, rel=5e-3)


# ---------------------------------------------------------------- fits

def norton_points(i_sc0=-9.7e-6, i_sc1=639e-6, g0=-1.26e-6, g1=100.9e-6):
    points = []
    for emf in (0.025, 0.04, 0.05):
        for v in (0.3, 0.8, 1.3, 1.8, 2.3, 2.6):
            points.append((emf, v, i_sc0 + i_sc1 * emf - (g0 + g1 * emf) * v))
    return points


def test_norton_fit_known_answer():
    found = fit.fit_norton(norton_points())
    assert found["i_sc0"] == pytest.approx(-9.7e-6, rel=1e-6)
    assert found["i_sc1"] == pytest.approx(639e-6, rel=1e-6)
    assert found["g0"] == pytest.approx(-1.26e-6, rel=1e-6)
    assert found["g1"] == pytest.approx(100.9e-6, rel=1e-6)


def test_norton_fit_leaves_out_points_that_carry_nothing():
    points = norton_points() + [(0.025, 8.0, 0.0), (0.04, 9.0, -1e-9)]
    assert fit.fit_norton(points)["g1"] == pytest.approx(100.9e-6, rel=1e-6)


def test_norton_fit_needs_two_emfs():
    with pytest.raises(ValueError):
        fit.fit_norton([p for p in norton_points() if p[0] == 0.05])


def test_threshold_line_known_answer_and_sign():
    g, v0 = fit.threshold_line([(2.0, 37.5e-6), (2.2, 45.2e-6), (2.4, 52.9e-6)], "pass")
    assert g == pytest.approx(38.5e-6, rel=1e-6)
    assert v0 == pytest.approx(2.0 - 37.5 / 38.5, rel=1e-6)
    with pytest.raises(ValueError):
        fit.threshold_line([(2.0, 52.9e-6), (2.4, 37.5e-6)], "pass")


def test_rail_load_from_a_decay():
    # 47 nF discharged by 8 Mohm from 1.2 V
    time = np.linspace(0, 5e-3, 501)
    vout = 1.2 * np.exp(-time / (8e6 * 47e-9))
    assert fit.rail_load(time, vout, 0.0, 5e-3, 47e-9) == pytest.approx(8e6, rel=0.01)
    with pytest.raises(ValueError):
        fit.rail_load(time, 2.4 - vout, 0.0, 5e-3, 47e-9)


def test_error_pct_both_ways():
    assert fit.error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert fit.error_pct(8.0, 10.0) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        fit.error_pct(1.0, 0.0)


# ---------------------------------------------------------------- inputs

def test_read_wrdata_rejects_a_short_row():
    with pytest.raises(ValueError):
        fit.read_wrdata(CASES / "model_wrdata_garbled.dat", ["v(gate)", "i_store"])


def test_read_wrdata_rejects_a_missing_column(tmp_path):
    path = tmp_path / "run.dat"
    rows = "\n".join(f"{k * 1e-6:.6e} {k * 0.1:.6e}" for k in range(20))
    path.write_text("time v(gate)\n" + rows + "\n")
    assert len(fit.read_wrdata(path, ["v(gate)"])["time"]) == 20
    with pytest.raises(ValueError):
        fit.read_wrdata(path, ["i_store"])
    path.write_text("time v(gate)\n" + rows.replace("1.000000e-06", "5.000000e-05", 1) + "\n")
    with pytest.raises(ValueError):
        fit.read_wrdata(path, ["v(gate)"])


def test_board_capacitors():
    board = (ROOT / "benches" / "board.spice").read_text()
    assert fit.board_capacitance(board, "board_store", "Cst") == pytest.approx(22e-9)
    assert fit.board_capacitance(board, "board_out", "Cout") == pytest.approx(47e-9)
    with pytest.raises(ValueError):
        fit.board_capacitance(board, "board_out", "Cst")


def test_printed_values_drop_failed_measures():
    log = "tb  =  1.5e-03\nmeas tran ta when v(gate)=0 failed!\nta = 2.0\nx = failed\ny = 3\n"
    assert fit.printed_values(log) == {"tb": 1.5e-3, "y": 3.0}


def test_spice_errors():
    assert fit.spice_errors("Error: unknown subckt: xreg.xsel\nok = 1\n")
    assert not fit.spice_errors("Note: dc value used\nerror_count = 0\n")


# ---------------------------------------------------------------- the bench's plumbing

def test_grid_leaves_out_exactly_the_check_point():
    assert 2.0 not in characterize.grid_levels(0.05)
    assert characterize.grid_levels(0.04) == list(characterize.LEVELS)
    assert len(characterize.grid_levels(0.05)) == len(characterize.LEVELS) - 1


def test_staircase_windows_sit_inside_their_levels():
    source, windows, stop = characterize.staircase([0.3, 0.8, 1.3])
    assert source.startswith("Vhold hp 0 dc 0 pwl(0 0 1e-06 0.3 ")
    assert windows[0] == (characterize.FIRST_WINDOW, characterize.FIRST_HOLD)
    assert all(b - a >= 0.2e-3 for a, b in windows)
    assert stop == pytest.approx(characterize.FIRST_HOLD + 2 * characterize.HOLD)


def test_compose_fills_paths_and_puts_overrides_last(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    deck = characterize.compose("title\n.include $ROOT/benches/board.spice\n.param vdd=2.5\n.end\n",
                                {"vdd": 2.0}, ["cells/x.spice"])
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", f".include {ROOT}/cells/x.spice"]
    assert lines[4] == f".include {ROOT}/benches/board.spice"
    assert lines[-2:] == [".param vdd=2.0", ".end"]
    with pytest.raises(ValueError):
        characterize.compose("title\n.param a=1\n")


def test_model_figures_never_and_missing():
    text = ("t_rail_ms = never, store 1.9 V\nt_store_ms = 3.5\nt_store_25mv_ms = 9.4\ni_store_model_ua = 14.7\n"
            "t_rail_selfref_ms = never, store 1.9 V\npgood_delay_ms = never, the rail never came up\n")
    found = characterize.model_figures(text)
    assert found["t_rail_ms"] is None
    assert found["t_store_ms"] == 3.5
    assert found["pgood_delay_ms"] is None
    with pytest.raises(characterize.BenchError):
        characterize.model_figures("t_rail_ms = 6.5\n")


def selfref_run(refok_at=1.8e-3, good_at=4.2e-3):
    """A stepped-store run as model/regulator.spice writes it: the store up 0 to 2 V over
    0.05 to 0.75 ms then held, the reference's rs at 80 mV once the store passes 1.0 V
    (0.4 ms), REFOK with the store from refok_at, VOUT 0 to 1.2 V over 3 to 5 ms, PGOOD
    with VOUT from good_at."""
    time = np.linspace(0.0, 12e-3, 12001)
    vst = np.interp(time, [0, 0.05e-3, 0.75e-3, 12e-3], [0, 0.0, 2.0, 2.0])
    rs = np.where(vst >= 1.0 - 1e-9, 0.08, 0.0)
    refok = np.where(time >= refok_at, vst, 0.0)
    vout = np.interp(time, [0, 3e-3, 5e-3, 12e-3], [0, 0, 1.2, 1.2])
    pgood = np.where(time >= good_at, vout, 0.0)
    return {"time": time, "v(vst)": vst, "v(xregs.xref.rs)": rs, "v(xregs.refok)": refok,
            "v(VOUT)": vout, "v(PGOOD)": pgood}


def test_selfref_parameters_known_answer():
    # the store passes 1.0 V at 0.4 ms; REFOK 1.4 ms later; PGOOD with VOUT at 0.72 V, 0.6 of 1.2 V
    found = characterize.selfref_parameters(selfref_run(), 1.2)
    assert found["v_ref_on"] == pytest.approx(1.0, abs=0.01)
    assert found["t_refok"] == pytest.approx(1.4e-3, abs=2e-6)
    assert found["pg_rise"] == pytest.approx(0.6, abs=0.002)
    later = characterize.selfref_parameters(selfref_run(refok_at=2.8e-3, good_at=4.5e-3), 1.2)
    assert later["t_refok"] == pytest.approx(2.4e-3, abs=2e-6)
    assert later["pg_rise"] == pytest.approx(0.75, abs=0.002)


def test_selfref_parameters_need_refok():
    run = selfref_run()
    run["v(xregs.refok)"] = np.zeros_like(run["time"])
    with pytest.raises(characterize.BenchError):
        characterize.selfref_parameters(run, 1.2)


# ---------------------------------------------------------------- the SystemVerilog model

def run_model(tmp_path, params):
    (tmp_path / "aloteg_model_params.svh").write_text(params)
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary), str(ROOT / "model" / "aloteg_model.sv"),
                    str(ROOT / "model" / "aloteg_coldstart_tb.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, cwd=tmp_path)
    return characterize.model_figures(done.stdout)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not on PATH")
def test_model_constant_current(tmp_path):
    # 10 uA from 100 us on into 22 nF reaches 2.0 V at 0.1 + 4.4 ms; the bias never starts,
    # so the rail never comes up
    found = run_model(tmp_path, (CASES / "model_params_constant.svh").read_text())
    assert found["t_store_ms"] == pytest.approx(4.5, abs=0.002)
    assert found["t_store_25mv_ms"] == pytest.approx(4.5, abs=0.002)
    assert found["i_store_model_ua"] == pytest.approx(10.0, rel=1e-6)
    assert found["t_rail_ms"] is None


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not on PATH")
def test_model_norton_slope(tmp_path):
    # 10 uA less 1 uA/V: 8 uA at 2.0 V, and 2.0 V at 0.1 + 22 ms x ln(10 / 8)
    params = (CASES / "model_params_constant.svh").read_text().replace(
        "HARVEST_G0 = 0.0", "HARVEST_G0 = 1e-6")
    found = run_model(tmp_path, params)
    assert found["i_store_model_ua"] == pytest.approx(8.0, rel=1e-6)
    assert found["t_store_ms"] == pytest.approx(0.1 + 22 * math.log(10 / 8), abs=0.005)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_bench_exits_nonzero_when_ngspice_fails(tmp_path):
    # a header that does not exist stops every deck in ngspice
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.5", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_HEADER": str(tmp_path / "missing.spice"), "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "characterize.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "t_rail_ms" not in done.stdout


def rail_params(ref_t_ok, pgood_rise):
    """10 uA from 100 us on, the bias at 0.5 V, EN at 1.5 V (3.4 ms), the reference's core
    at 0.5 V (1.2 ms) and its REFOK ref_t_ok later."""
    params = (CASES / "model_params_constant.svh").read_text()
    for old, new in (("BIAS_V_ON = 100.0", "BIAS_V_ON = 0.5"), ("EN_V_RISE = 110.0", "EN_V_RISE = 1.5"),
                     ("EN_V_FALL = 90.0", "EN_V_FALL = 1.2"), ("REF_V_ON = 100.0", "REF_V_ON = 0.5"),
                     ("REF_T_OK = 1e-3", f"REF_T_OK = {ref_t_ok}"),
                     ("PGOOD_RISE = 0.955", f"PGOOD_RISE = {pgood_rise}")):
        assert old in params
        params = params.replace(old, new)
    return params


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not on PATH")
def test_model_selfref_waits_for_refok(tmp_path):
    # REFOK 10 ms after the core starts (11.2 ms) holds the rail back past the VREF pin's
    # mode's (about 8.9 ms here); with REFOK at once the two modes start alike
    found = run_model(tmp_path, rail_params(10e-3, 0.955))
    assert found["t_rail_ms"] is not None and found["t_rail_selfref_ms"] > 11.2
    assert found["t_rail_selfref_ms"] > found["t_rail_ms"] + 1.0
    same = run_model(tmp_path, rail_params(1e-6, 0.955))
    assert same["t_rail_selfref_ms"] == pytest.approx(same["t_rail_ms"], abs=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not on PATH")
def test_model_pgood_delay_sign(tmp_path):
    # PGOOD at 95.5% of 1.2 V (1.146 V) rises after VOUT passes 1.14 V, at 90% before it
    after = run_model(tmp_path, rail_params(1e-6, 0.955))
    before = run_model(tmp_path, rail_params(1e-6, 0.90))
    assert after["pgood_delay_ms"] > 0 > before["pgood_delay_ms"]
