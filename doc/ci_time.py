#!/usr/bin/env python3
"""Writes doc/ci-time.md from the run folders that `signoff run` left under build/signoff."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
STARTS = ("run.sp", "command.log.cmd")


class RunError(Exception):
    """A run folder without its deck or command, or no runs at all."""


def run_seconds(folder):
    # a run starts when signoff writes its deck or command line and ends at its last write
    start = None
    for name in STARTS:
        if (folder / name).is_file():
            start = (folder / name).stat().st_mtime
            break
    if start is None:
        raise RunError(f"{folder}: no {' or '.join(STARTS)}")
    files = [path for path in folder.rglob("*") if path.is_file()]
    return max(path.stat().st_mtime for path in files) - start


def bench_times(spec):
    """{bench: (runs, total seconds, longest seconds)} for one configuration's spec folder."""
    if not spec.is_dir():
        raise RunError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if runs:
            table[bench.name] = (len(runs), sum(runs), max(runs))
    if not table:
        raise RunError(f"{spec}: no run folders")
    return table


def extracted_counts(signoff):
    """{cell: (kit devices, parasitic capacitors)} of every block that a run simulated from
    its extracted netlist: the X and C lines of each subcircuit that signoff's cells.spice
    heads '* NAME, extracted by Magic'. A cell seen twice must count the same both times."""
    counts = {}
    for cells in sorted(signoff.glob("*/spec/*/*/cells.spice")):
        name, devices, caps = None, 0, 0
        for line in cells.read_text(errors="replace").splitlines():
            if line.endswith(", extracted by Magic") and line.startswith("* "):
                name = line[2:-len(", extracted by Magic")]
            elif name and line.lower().startswith(".ends"):
                if name in counts and counts[name] != (devices, caps):
                    raise RunError(f"{cells}: {name} counts {devices} devices here, {counts[name][0]} elsewhere")
                counts[name] = (devices, caps)
                name, devices, caps = None, 0, 0
            elif name and line[:1] in "Xx":
                devices += 1
            elif name and line[:1] in "Cc":
                caps += 1
        if name:
            raise RunError(f"{cells}: {name} has no .ends")
    return counts


def document(tables, commit, seconds, counts=None):
    lines = [
        "# CI time",
        "",
        f"`.ci/run` on a clean clone of commit {commit}, on this machine's 8 cores, took {seconds} s",
        f"({seconds / 60:.1f} minutes) from start to finish, and every configuration in signoff/ ran side by side.",
        "The table gives each bench's wall time in that run, read by doc/ci_time.py (which wrote",
        "this file) from the run folders that `signoff run` left: the time from writing a run's deck",
        "or command line to the last write in its folder. Every deck run is one ngspice process on",
        "one core, and the model bench runs two at a time, so on a loaded machine the wall time is",
        "an upper bound on the CPU time. The planted faults' reruns are not in the table.",
        "",
        "| configuration | bench | runs | total (s) | longest run (s) |",
        "|---|---|---|---|---|",
    ]
    for config, table in tables.items():
        for bench, (runs, total, longest) in table.items():
            lines.append(f"| {config} | {bench} | {runs} | {total:.0f} | {longest:.0f} |")
    config, bench = max(((c, b) for c in tables for b in tables[c]), key=lambda key: tables[key[0]][key[1]][2])
    lines += [
        "",
        f"The longest single run was {config}'s {bench} bench at {tables[config][bench][2]:.0f} s, which",
        "sets a floor under CI's wall time. The longer sweeps are make targets outside CI:",
        "`make crossings` (doc/crossings.md) and `make coldstarts` (doc/coldstart-corners.md).",
    ]
    if counts:
        lines += [
            "",
            "The drawn blocks as the runs simulated them, extracted by Magic (the X lines: the",
            "kit's transistors, resistors and capacitors; the C lines: wiring capacitance):",
            "",
            "| block | devices | parasitic capacitors |",
            "|---|---|---|",
        ]
        lines += [f"| {name} | {devices} | {caps} |" for name, (devices, caps) in sorted(counts.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("clone", help="the clone that .ci/run ran in")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--seconds", required=True, type=int, help=".ci/run's wall time")
    parser.add_argument("--out", default=str(ROOT / "doc" / "ci-time.md"))
    args = parser.parse_args(argv)
    signoff = pathlib.Path(args.clone) / "build" / "signoff"
    try:
        configs = sorted(path.name for path in signoff.iterdir() if path.is_dir()) if signoff.is_dir() else []
        if not configs:
            raise RunError(f"{signoff}: no configuration was run")
        tables = {config: bench_times(signoff / config / "spec") for config in configs}
        counts = extracted_counts(signoff)
    except RunError as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(document(tables, args.commit, args.seconds, counts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
