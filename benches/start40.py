#!/usr/bin/env python3
"""start40 bench: a start from rest at a low EMF on the harvest's own transistor current.

Step 1 runs the harvest bench (benches/harvest.spice: the oscillator and doubler on
transistors) into stores held at 2.0 and 2.3 V at this corner and EMF, and takes its
i_store_ua at each. Step 2 runs benches/start40.spice, the regulator and clamp on
transistors from rest, with the line through those two points as the store's charging
current. Printed: i_harvest_2v_ua, i_harvest_2v3_ua, harvest_slope_ua_per_v, then every
figure that step 2 prints (its header lists them).

The whole circuit (oscillator included) takes hours of CPU for a 25 ms start; with the
harvest as a current the start takes minutes. Any failed simulation, or a harvest run that
prints no store current, exits non-zero with no figure.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import aloteg_fit as fit  # noqa: E402
import characterize  # noqa: E402

LEVELS = (2.0, 2.3)
FIGURES = ("t_store_2v_ms", "v_en_rise_v", "ireg_rise_ua", "t_rail_ms", "vout_end_v", "vstore_end_v")


def harvest_line(points):
    """(intercept A, slope A/V) of the line through two (store V, current uA) points."""
    (v1, i1), (v2, i2) = points
    if v2 == v1:
        raise ValueError("the two held stores are at the same voltage")
    slope = (i2 - i1) / (v2 - v1) * 1e-6
    return i1 * 1e-6 - slope * v1, slope


def store_current(log, level):
    """The harvest bench's i_store_ua from its log."""
    values = fit.printed_values(log)
    if "i_store_ua" not in values or values["i_store_ua"] <= 0:
        raise characterize.BenchError(f"harvest at {level} V printed no store current")
    return values["i_store_ua"]


def step2_figures(log):
    """Step 2's figures as 'name = value' lines, in FIGURES order, from the deck's printed
    values; 'failed' where it printed none, 'failed' or a value that is not a number."""
    values = fit.printed_values(log)
    return [f"{name} = {values[name]:.6g}" if name in values else f"{name} = failed" for name in FIGURES]


def main():
    emf = float(os.environ.get("SIGNOFF_EMF", "0.04"))
    harvest = (ROOT / "benches" / "harvest.spice").read_text()
    points = []
    for level in LEVELS:
        log = characterize.simulate(f"harvest_{level:.1f}v",
                                    characterize.compose(harvest, {"emf": emf, "vdd": level}))
        points.append((level, store_current(log, level)))
    icept, slope = harvest_line(points)
    deck = characterize.compose((ROOT / "benches" / "start40.spice").read_text(),
                                {"emf": emf, "ha": f"{icept:.6e}", "hb": f"{slope:.6e}"})
    log = characterize.simulate("start40", deck)
    # every figure is printed only once both steps have run
    print(f"i_harvest_2v_ua = {points[0][1]:.6g}")
    print(f"i_harvest_2v3_ua = {points[1][1]:.6g}")
    print(f"harvest_slope_ua_per_v = {slope * 1e6:.6g}")
    print("\n".join(step2_figures(log)))


if __name__ == "__main__":
    try:
        main()
    except (characterize.BenchError, ValueError, OSError) as error:
        print(f"start40: {error}", file=sys.stderr)
        sys.exit(1)
