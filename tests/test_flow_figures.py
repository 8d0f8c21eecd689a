"""Tests of flow/figures.py, which turns the flow's STA logs and route reports into figures."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

TAIL = "worst slack max {setup}\nworst slack min {hold}\n"


def test_known_slacks():
    assert figures.worst_slacks((CASES / "sta_slow.log").read_text()) == (28514.6797, 0.4940)
    assert figures.worst_slacks((CASES / "sta_fast.log").read_text()) == (28516.4492, 0.1115)


def test_slacks_are_taken_by_name_in_either_order():
    assert figures.worst_slacks("worst slack max 5.0\nworst slack min 0.25\n") == (5.0, 0.25)
    assert figures.worst_slacks("worst slack min 0.25\nworst slack max 5.0\n") == (5.0, 0.25)
    assert figures.worst_slacks("worst slack min 5.0\nworst slack max 0.25\n") == (0.25, 5.0)


def test_negative_slack_keeps_its_sign():
    assert figures.worst_slacks(TAIL.format(setup="-1.5000", hold="-0.0200")) == (-1.5, -0.02)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 12.0\n",
    "worst slack min 0.1\n",
    "worst slack max 12.0\nworst slack min abc\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 12.0\nworst slack min -INF\n",
    "worst slack max 12.0\nworst slack min 0.1\nworst slack min 0.2\n",
    "[ERROR STA-0400] cannot open file.\n" + TAIL.format(setup="1.0", hold="1.0"),
    "Warning: There are 2 unconstrained endpoints.\n" + TAIL.format(setup="1.0", hold="1.0"),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(text)


def test_route_violations_known():
    clean = figures.route_violations((CASES / "route_clean.json").read_text(),
                                     (CASES / "route_clean.rpt").read_text())
    two = figures.route_violations((CASES / "route_two.json").read_text(),
                                   (CASES / "route_two.rpt").read_text())
    assert (clean, two) == (0, 2)


@pytest.mark.parametrize("metrics, report", [
    ("route_clean.json", "route_two.rpt"),
    ("route_two.json", "route_clean.rpt"),
])
def test_route_count_must_match_its_report(metrics, report):
    with pytest.raises(figures.ReportError):
        figures.route_violations((CASES / metrics).read_text(), (CASES / report).read_text())


@pytest.mark.parametrize("metrics", [
    "",
    "{",
    "[]",
    "{}",
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.0}',
    '{"detailedroute__route__drc_errors": true}',
])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(figures.ReportError):
        figures.route_violations(metrics, "")


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_command_prints_every_figure():
    done = run("--sta-slow", CASES / "sta_slow.log", "--sta-fast", CASES / "sta_fast.log",
               "--route-metrics", CASES / "route_clean.json",
               "--route-drc", CASES / "route_clean.rpt")
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "setup_slack_slow_ns = 28514.6797",
        "hold_slack_slow_ns = 0.4940",
        "setup_slack_fast_ns = 28516.4492",
        "hold_slack_fast_ns = 0.1115",
        "route_violations = 0",
    ]


def test_command_fails_on_a_missing_report(tmp_path):
    done = run("--sta-slow", CASES / "sta_slow.log", "--sta-fast", tmp_path / "sta_fast.log",
               "--route-metrics", CASES / "route_clean.json",
               "--route-drc", CASES / "route_clean.rpt")
    assert done.returncode != 0
    assert done.stdout == ""
