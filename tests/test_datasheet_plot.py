"""Tests of the readers in doc/plots/plot.py, which take the datasheet's curves from bench output."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plot  # noqa: E402


def ladder_run(folder, codes, start=2e-3, printed=None):
    """A ladder run folder: VOUT stepping to codes[n] at start + 0.25 ms n, as wrdata writes it."""
    folder.mkdir(parents=True)
    lines = []
    step = 5e-6
    for i in range(int((start + 8.1e-3) / step) + 1):
        t = i * step
        n = min(max(int((t - start) // 0.25e-3), 0), 31)
        vout = codes[0] - 0.01 if t < start else codes[n]
        extra = f" 1.0 {start:.6e}" if i == 0 else ""
        lines.append(f" {t:.10e} {vout:.10e}{extra}")
    (folder / "ladder.dat").write_text("\n".join(lines) + "\n")
    printed = printed or {"vout_min_v": min(codes), "vout_max_v": max(codes), "vout_mid_v": codes[16]}
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))


def test_interpolation_known_answer():
    assert plot.at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    with pytest.raises(plot.PlotError):
        plot.at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_conditions_from_folder_name():
    assert plot.conditions(pathlib.Path("tt_iload_1e-05_vdd_2.0")) == {"iload": 1e-5, "vdd": 2.0}
    assert plot.conditions(pathlib.Path("tt_emf_0.04_vdd_3.3")) == {"emf": 0.04, "vdd": 3.3}


def test_printed_takes_the_last_number_and_refuses_a_failure(tmp_path):
    (tmp_path / "run.log").write_text("pm_deg = 80\npm_deg = 85.5\nugf = failed\n")
    assert plot.printed(tmp_path, "pm_deg") == 85.5
    assert plot.printed(tmp_path, "ugf") is None
    assert plot.printed(tmp_path, "droop_mv") is None
    assert plot.printed(tmp_path / "absent", "pm_deg") is None


def test_ladder_reads_each_code_in_its_own_slot(tmp_path):
    codes = [1.09 + 0.007 * n + 0.0001 * n * n for n in range(32)]
    ladder_run(tmp_path / "ladder" / "spec" / "ladder" / "tt_iload_5e-06_vdd_2.0", codes)
    found = plot.ladder(tmp_path)
    assert found[2.0] == pytest.approx(codes, abs=1e-9)


def test_ladder_that_disagrees_with_its_bench_fails(tmp_path):
    codes = [1.09 + 0.007 * n for n in range(32)]
    wrong = {"vout_min_v": codes[0], "vout_max_v": codes[31], "vout_mid_v": codes[15]}
    ladder_run(tmp_path / "ladder" / "spec" / "ladder" / "tt_iload_5e-06_vdd_2.0", codes, printed=wrong)
    with pytest.raises(plot.PlotError):
        plot.ladder(tmp_path)


def test_garbled_or_missing_data_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.columns(tmp_path / "absent.dat", 2)
    short = tmp_path / "short.dat"
    short.write_text("".join(f"{i} {i}\n" for i in range(5)))
    with pytest.raises(plot.PlotError):
        plot.columns(short, 2)
    ragged = tmp_path / "ragged.dat"
    ragged.write_text("".join(f"{i} {i}\n" for i in range(20)) + "21\n")
    with pytest.raises(plot.PlotError):
        plot.columns(ragged, 2)
    with pytest.raises(plot.PlotError):
        plot.run_folders(tmp_path, "ladder")


def test_harvest_gaps_in_words():
    assert plot.gaps([(0.05, 1.0), (0.075, 1.0), (0.1, 1.0), (0.1, 2.0)]) == "50, 75 and 100 mV into 1.0 V and 100 mV into 2.0 V"
    assert plot.gaps([(0.1, 2.0)]) == "100 mV into 2.0 V"


def test_settling_splits_regulation_from_undershoot():
    window = [(-1e-4, 1.207), (-1e-5, 1.207), (1e-5, 1.190), (1e-4, 1.194), (1e-3, 1.194)]
    words = plot.settling({2.0: (window, 17.0)})
    assert "13.0 mV lower with 4.0 mV of undershoot at a 2.0 V store" in words
    assert "mostly the static load regulation" in words
    ringing = [(-1e-4, 1.207), (1e-5, 1.180), (1e-3, 1.203)]
    assert "mostly" not in plot.settling({3.3: (ringing, 27.0)})
    with pytest.raises(plot.PlotError):
        plot.settling({2.0: ([(1e-5, 1.19)], 0.0)})
