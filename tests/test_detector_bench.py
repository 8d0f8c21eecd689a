"""Tests of benches/detector.spice's measurement of EN's rise and fall, with ideal detectors
in place of the bias (tests/cases/detector/)."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "detector.spice"
CASES = ROOT / "tests" / "cases" / "detector"

def run(tmp_path, case, tramp="1e-2"):
    """The bench with the bias and its loads replaced by a case's lines; the printed figures."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    start = text.index("xbias ")
    end = text.index(".save")
    text = text[:start] + (CASES / case).read_text() + "\n" + text[end:]
    text = text.replace(".param vdd=3.3 tramp=1e-2", f".param vdd=3.3 tramp={tramp}")
    deck = tmp_path / "deck.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=300)
    found = dict(re.findall(r"^(en_rise_v|en_fall_v)\s*=\s*(\S+)", done.stdout, re.M))
    return done, {name: float(value) for name, value in found.items()}


def test_known_rise_and_fall(tmp_path):
    done, found = run(tmp_path, "ideal_en.spice")
    assert done.returncode == 0, done.stderr[-500:]
    # 5 mV is well under the 0.4 V between the two edges, so a swapped edge fails, and
    # a factor of 2 on the store or on EN's half-store test moves both by far more
    assert found["en_rise_v"] == pytest.approx(2.25, abs=5e-3)
    assert found["en_fall_v"] == pytest.approx(1.85, abs=5e-3)


def test_stuck_en_gives_no_figure(tmp_path):
    done, found = run(tmp_path, "en_stuck_low.spice")
    assert "en_rise_v" not in found and "en_fall_v" not in found
