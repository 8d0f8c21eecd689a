"""Tests of doc/plots/corners.py, which writes the datasheet's measured corners."""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots" / "corners.py"
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(SCRIPT.parent))
import corners  # noqa: E402


def generate(tmp_path, *values):
    sheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "sheet.md", sheet)
    done = subprocess.run([sys.executable, str(SCRIPT), "--commit", "1f88e65", "--command", "signoff run x",
                           "--datasheet", str(sheet), *map(str, values)], capture_output=True, text=True)
    return done, sheet.read_text()


def table(text):
    """Cells of the generated table by row name, with the stretch mark dropped."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 6 and cells[0] not in ("row",):
            rows[cells[0].replace(" (stretch)", "")] = cells[1:]
    return rows


def test_known_answer(tmp_path):
    done, text = generate(tmp_path, CASES / "values.csv", CASES / "values_ldo.csv")
    assert done.returncode == 0, done.stderr
    rows = table(text)
    # limit, tt, ss_cold, ff_hot, from
    assert rows["harvest_50mv"] == ["at least 8 uA", "14.5", "**7.9, missed**", "not run", "schematic"]
    assert rows["load_step"][1:4] == ["13", "13", "14.7, incomplete (1 of 2)"]
    assert rows["en_fall"][1:4] == ["1.853", "**1.97, missed**", "**1.79, missed**"]
    assert rows["idle"][1:4] == ["0.43", "n/a", "n/a"]
    assert rows["ldo_untrimmed"][1:] == ["2.5, incomplete (2 of 40)", "not run", "not run", "extracted layout"]
    assert rows["rail_trimmed"][4] == "schematic with aloteg_ldo, aloteg_trimcmp extracted"
    assert rows["coldstart_50mv"] == ["at most 20 ms", "not run", "not run", "not run", "model"]
    assert rows["sar_bench"][4] == "logic (Icarus)"
    assert rows["flow_violations"][4] == "OpenROAD flow"
    assert "1f88e65" in text and "`signoff run x`" in text
    assert "old text" not in text and text.rstrip().endswith("kept")


def test_bench_not_written(tmp_path):
    # a row whose bench's deck is not in the tree is named so, not read as a schematic: the
    # project's configurations and decks copied, with the self-referenced rail's deck gone
    root = tmp_path / "project"
    for part in ("signoff", "benches", "cells"):
        shutil.copytree(ROOT / part, root / part)
    (root / "benches" / "rail_selfref.spice").unlink()
    sheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "sheet.md", sheet)
    done = subprocess.run([sys.executable, str(SCRIPT), "--commit", "1f88e65", "--command", "signoff run x",
                           "--datasheet", str(sheet), "--root", str(root), str(CASES / "values.csv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = table(sheet.read_text())
    assert rows["rail_selfref_trimmed"][1:] == ["not run", "not run", "not run", "bench not written"]
    assert rows["rail_trimmed"][4] != "bench not written"


def test_worst_in_both_orders():
    low = {"min": 8}
    high = {"max": 40}
    window = {"min": 1.8, "max": 1.95}
    for values in ([9.0, 14.0], [14.0, 9.0]):
        assert corners.judge(low, values, "tt", ["tt"]) == "9"
    for values in ([11.5, 13.0], [13.0, 11.5]):
        assert corners.judge(high, values, "tt", ["tt"]) == "13"
    for values in ([1.81, 1.9], [1.9, 1.81]):
        assert corners.judge(window, values, "tt", ["tt"]) == "1.81"
    for values in ([1.83, 1.94], [1.94, 1.83]):
        assert corners.judge(window, values, "tt", ["tt"]) == "1.94"


def test_a_row_the_file_lacks_is_never_a_pass(tmp_path):
    done, text = generate(tmp_path, CASES / "values.csv")
    assert done.returncode == 0, done.stderr
    rows = table(text)
    for name in ("trim", "model_agreement", "sar_checks", "flow_setup_slow", "ldo_untrimmed"):
        assert "not run" in rows[name], name
    assert "| met at every corner they are held at | 1 |" in text


@pytest.mark.parametrize("case", ["bad_header", "not_a_number", "not_finite", "unknown_row", "wrong_unit",
                                  "unknown_corner", "other_conditions", "short_line", "twice", "empty"])
def test_garbled_input_fails_and_writes_nothing(tmp_path, case):
    done, text = generate(tmp_path, CASES / "values.csv", CASES / f"{case}.csv")
    assert done.returncode != 0
    assert done.stderr.startswith("corners.py:")
    assert text == (CASES / "sheet.md").read_text()


def test_missing_input_fails(tmp_path):
    done, text = generate(tmp_path, tmp_path / "values.csv")
    assert done.returncode != 0
    assert text == (CASES / "sheet.md").read_text()


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# no markers\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "--commit", "1f88e65", "--command", "x",
                           "--datasheet", str(sheet), str(CASES / "values.csv")], capture_output=True, text=True)
    assert done.returncode != 0
    assert sheet.read_text() == "# no markers\n"


def test_three_sigma_bounds(tmp_path):
    # both bounds count, in either order
    done, text = generate(tmp_path, CASES / "threesigma.csv")
    assert done.returncode == 0, done.stderr
    rows = table(text)
    assert rows["clamp_knee_3sigma"][1:4] == ["3.234", "**3.19, missed**", "not run"]
    assert rows["en_fall_3sigma"][1:4] == ["**1.97, missed**", "not run", "not run"]


@pytest.mark.parametrize("name", ["threesigma_wrong_row.csv", "threesigma_three.csv"])
def test_three_sigma_garbled(tmp_path, name):
    done, _ = generate(tmp_path, CASES / name)
    assert done.returncode != 0
