import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import ci_time  # noqa: E402


def make_run(folder, start, end, deck="run.sp"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / "run.log", (end, end))


def test_known_times(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "rail" / "tt_a", 1000, 1030)
    make_run(spec / "rail" / "tt_b", 2000, 2012)
    make_run(spec / "model" / "tt", 500, 560, deck="command.log.cmd")
    table = ci_time.bench_times(spec)
    assert table["rail"] == (2, 42, 30)
    assert table["model"] == (1, 60, 60)


def test_longest_in_either_order(tmp_path):
    for name, first, second in (("a", 5, 40), ("b", 40, 5)):
        spec = tmp_path / name / "spec"
        make_run(spec / "stab" / "one", 0, first)
        make_run(spec / "stab" / "two", 100, 100 + second)
        assert ci_time.bench_times(spec)["stab"] == (2, 45, 40)


def test_run_without_deck_fails(tmp_path):
    folder = tmp_path / "spec" / "rail" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("log\n")
    with pytest.raises(ci_time.RunError):
        ci_time.bench_times(tmp_path / "spec")


def test_missing_clone_fails(tmp_path):
    assert ci_time.main([str(tmp_path / "nothing"), "--commit", "x", "--seconds", "1",
                         "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_document_names_the_longest_run(tmp_path):
    tables = {"one": {"rail": (2, 42, 30)}, "two": {"ldo": (1, 50, 50), "stab": (3, 9, 4)}}
    text = ci_time.document(tables, "abc1234", 900)
    assert "two's ldo bench at 50 s" in text
    assert "| one | rail | 2 | 42 | 30 |" in text


EXTRACTED = """* The cells of bench knee
* blk_a, extracted by Magic
.subckt blk_a A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
C0 A VSS 1e-15
.ends blk_a
* blk_b
.subckt blk_b A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends blk_b
"""


def test_extracted_counts_known_answer(tmp_path):
    run = tmp_path / "cfg" / "spec" / "knee" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(EXTRACTED)
    # blk_b is a schematic (no 'extracted by Magic' line), so it is not counted
    assert ci_time.extracted_counts(tmp_path) == {"blk_a": (2, 1)}


def test_extracted_counts_disagreeing_runs_fail(tmp_path):
    for corner, text in (("tt", EXTRACTED), ("ff", EXTRACTED.replace("C0 A VSS 1e-15\n", "X2 A B VSS VSS m\n"))):
        run = tmp_path / "cfg" / "spec" / "knee" / corner
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(text)
    with pytest.raises(ci_time.RunError):
        ci_time.extracted_counts(tmp_path)


def test_extracted_counts_cut_file_fails(tmp_path):
    run = tmp_path / "cfg" / "spec" / "knee" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(EXTRACTED.split(".ends blk_a")[0])
    with pytest.raises(ci_time.RunError):
        ci_time.extracted_counts(tmp_path)
