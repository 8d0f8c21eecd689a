"""Tests of benches/ref.spice's measurements of the reference (trim search, drift, line,
current, start) with ideal references (tests/cases/ref/)."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ref.spice"
CASES = ROOT / "tests" / "cases" / "ref"


def run(tmp_path, case, tramp="1m"):
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [re.sub(r"tramp=\S+", f"tramp={tramp}", line) if line.startswith(".param vdd") else line
             for line in lines]
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join(lines[:1] + (CASES / case).read_text().splitlines() + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=120)
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M):
        found[name] = float(value)
    return done, found


def test_known_reference(tmp_path):
    done, found = run(tmp_path, "linear_ref.spice")
    assert done.returncode == 0, done.stderr[-500:]
    assert found["vrefi_untrimmed_v"] == pytest.approx(0.962, abs=1e-4)
    assert found["vrefi_code"] == 15
    assert found["vrefi_trimmed_err_pct"] == pytest.approx(-0.05, abs=1e-3)
    # the 70 C change is the larger: the sign and size catch a swapped or halved term
    assert found["vrefi_drift_pct"] == pytest.approx(-0.8604, abs=2e-3)
    assert found["vrefi_line_pct"] == pytest.approx(0.15508, abs=1e-3)
    assert found["vrefi_current_na"] == pytest.approx(25.0, rel=1e-3)
    assert found["vrefi_startup_err_pct"] == pytest.approx(0.0, abs=1e-3)


def test_larger_drift_at_0c_is_picked(tmp_path):
    done, found = run(tmp_path, "cold_drift.spice")
    assert done.returncode == 0, done.stderr[-500:]
    assert found["vrefi_drift_pct"] == pytest.approx(0.8104, abs=2e-3)


def test_refok_low_gives_no_start_figure(tmp_path):
    done, found = run(tmp_path, "refok_low.spice")
    assert "vrefi_startup_err_pct" not in found
    assert "REFOK low" in done.stdout
