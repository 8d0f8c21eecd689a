"""Tests of the start40 bench: the harvest line and figure lines of benches/start40.py, and
benches/start40.spice's measures with ideal regulators (tests/cases/start40/)."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import start40  # noqa: E402

DECK = ROOT / "benches" / "start40.spice"
CASES = ROOT / "tests" / "cases" / "start40"


def test_harvest_line_known_answer():
    icept, slope = start40.harvest_line([(2.0, 10.18), (2.3, 9.38)])
    assert slope == pytest.approx(-2.6667e-6, rel=1e-4)
    assert icept == pytest.approx(15.5133e-6, rel=1e-4)


def test_harvest_line_either_order():
    assert start40.harvest_line([(2.3, 9.38), (2.0, 10.18)]) == pytest.approx(
        start40.harvest_line([(2.0, 10.18), (2.3, 9.38)]))


def test_harvest_line_same_voltage_fails():
    with pytest.raises(ValueError):
        start40.harvest_line([(2.0, 10.18), (2.0, 9.38)])


def test_store_current_read_and_missing():
    assert start40.store_current("t_build_us = 74.1\ni_store_ua = 10.1326\n", 2.0) == pytest.approx(10.1326)
    with pytest.raises(start40.characterize.BenchError):
        start40.store_current("harvest: no build-up followed by 100 cycles\n", 2.0)
    with pytest.raises(start40.characterize.BenchError):
        start40.store_current("i_store_ua = nan(ind)x\n", 2.0)
    with pytest.raises(start40.characterize.BenchError):
        start40.store_current("i_store_ua = -3.2\n", 2.0)


def test_step2_figures_order_failed_and_garbled():
    log = ("t_rail_ms = 7.5\nvout_end_v = 1.145\nt_store_2v_ms = 5.5\nireg_rise_ua = 2.0e+00\n"
           "v_en_rise_v = failed\nvstore_end_v = 2.2x\nt2 = 5.5e-03\n")
    assert start40.step2_figures(log) == [
        "t_store_2v_ms = 5.5", "v_en_rise_v = failed", "ireg_rise_ua = 2", "t_rail_ms = 7.5",
        "vout_end_v = 1.145", "vstore_end_v = failed"]
    assert start40.step2_figures("") == [f"{name} = failed" for name in start40.FIGURES]


def run_deck(tmp_path, case):
    lines = [line for line in DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
             if "cells/aloteg_reg.spice" not in line]
    at = next(k for k, line in enumerate(lines) if line.strip() == ".control")
    lines[at:at] = (CASES / case).read_text().splitlines()
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=300)
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", done.stdout, re.M):
        found[name] = value
    return done, found


def test_deck_known_start(tmp_path):
    done, found = run_deck(tmp_path, "ideal_regulator.spice")
    assert done.returncode == 0, done.stderr[-500:]
    assert float(found["t_store_2v_ms"]) == pytest.approx(5.5289, abs=0.01)
    assert float(found["v_en_rise_v"]) == pytest.approx(2.2, abs=0.005)
    assert float(found["ireg_rise_ua"]) == pytest.approx(1.0, abs=0.01)
    assert float(found["t_rail_ms"]) == pytest.approx(7.5748, abs=0.02)


def test_deck_largest_drain_is_picked(tmp_path):
    done, found = run_deck(tmp_path, "drain_step.spice")
    assert done.returncode == 0, done.stderr[-500:]
    assert float(found["ireg_rise_ua"]) == pytest.approx(3.0, abs=0.02)


def test_deck_en_never_rises(tmp_path):
    done, found = run_deck(tmp_path, "en_never.spice")
    assert done.returncode == 0, done.stderr[-500:]
    assert found["v_en_rise_v"] == "failed"
    assert found["t_rail_ms"] == "failed"
    assert float(found["t_store_2v_ms"]) == pytest.approx(5.5289, abs=0.01)
    assert float(found["ireg_rise_ua"]) == pytest.approx(1.0, abs=0.01)


def test_deck_window_ends_before_en_edge(tmp_path):
    done, found = run_deck(tmp_path, "edge_spike.spice")
    assert done.returncode == 0, done.stderr[-500:]
    assert float(found["v_en_rise_v"]) == pytest.approx(2.2, abs=0.005)
    assert float(found["ireg_rise_ua"]) == pytest.approx(1.0, abs=0.01)
