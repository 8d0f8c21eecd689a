"""Tests of benches/knee.spice's measurement of the clamp's knee, with a resistor for the
clamp and a fixed node for the bias's state (tests/cases/knee/)."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "knee.spice"
CASES = ROOT / "tests" / "cases" / "knee"


def run(tmp_path, case):
    """The bench with the case's clamp and bias and without the kit's diode loads."""
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [line for line in lines if not line.startswith(("xdl ", "xdd "))]
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join(lines[:2] + (CASES / case).read_text().splitlines() + lines[2:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=120)
    found = re.findall(r"^v_knee_v\s*=\s*(\S+)", done.stdout, re.M)
    return done, [float(value) for value in found]


def test_known_knee(tmp_path):
    done, found = run(tmp_path, "resistor_clamp.spice")
    assert done.returncode == 0, done.stderr[-500:]
    # 1 mV catches a factor of 2 on the feed or the wrong node by far
    assert found == [pytest.approx(3.1898, abs=1e-3)]


def test_dead_bias_gives_no_figure(tmp_path):
    done, found = run(tmp_path, "dead_bias.spice")
    assert found == []
