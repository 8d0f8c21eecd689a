"""Tests of benches/pgood_cell.spice's measurements of power good's trips, low states and
current, with ideal cells (tests/cases/pgood_cell/)."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pgood_cell.spice"
CASES = ROOT / "tests" / "cases" / "pgood_cell"


def run(tmp_path, case):
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [line for line in lines if not line.startswith(("xdb ", "xdl ", "xdc "))]
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join(lines[:1] + (CASES / case).read_text().splitlines() + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=120)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    return done, found


@pytest.mark.parametrize("case, trip", [("ideal_95.spice", 95.0), ("ideal_97.spice", 97.0)])
def test_known_trips(tmp_path, case, trip):
    done, found = run(tmp_path, case)
    assert done.returncode == 0, done.stderr[-500:]
    # 0.1% of the rail catches a wrong ratio or a swapped edge by far
    assert found["rise_pct"] == pytest.approx(trip, abs=0.1)
    assert found["fall_pct"] == pytest.approx(trip, abs=0.1)
    assert found["low_max_v"] == pytest.approx(0.0, abs=1e-3)
    assert found["current_na"] == pytest.approx(0.0, abs=1e-3)
    assert found["high_on"] == pytest.approx(1.2, abs=1e-3)


def test_never_good_gives_no_trip(tmp_path):
    done, found = run(tmp_path, "never_good.spice")
    assert "rise_pct" not in found
