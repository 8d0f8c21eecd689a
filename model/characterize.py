#!/usr/bin/env python3
"""Model bench: transistor runs at this corner, the fit, the Icarus model and its figures."""
import concurrent.futures
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aloteg_fit as fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# harvest grid: EMF x held store, with one point left out of the fit and checked afterwards
EMFS = (0.025, 0.04, 0.05)
LEVELS = (0.3, 0.8, 1.3, 1.8, 2.0, 2.3, 2.6)
CHECK_EMF, CHECK_VSTORE = 0.05, 2.0
FIRST_HOLD, HOLD, EDGE, SETTLE = 0.6e-3, 0.45e-3, 20e-6, 0.2e-3
FIRST_WINDOW = 0.35e-3

# the store schedule of model/regulator.spice, in seconds: (start, stop) of each window
BIAS_RAMP = (0.05e-3, 0.75e-3)
OFF_LO, OFF_HI = (1.05e-3, 1.25e-3), (2.05e-3, 2.25e-3)
EN_RAMP = (2.25e-3, 5.75e-3)
CLAMP_HOLDS = ((6.25e-3, 6.45e-3), (6.85e-3, 7.05e-3), (7.35e-3, 7.55e-3), (7.85e-3, 8.05e-3))
ON_HI, ON_LO = (7.35e-3, 7.55e-3), (10.85e-3, 11.05e-3)
LIMIT_HOLDS = ((9.25e-3, 9.45e-3), (10.05e-3, 10.25e-3), (10.85e-3, 11.05e-3))
FALL_RAMP = (11.05e-3, 17.05e-3)
DROPOUT_LOAD = 10e-6
STAB_LOAD = 10e-6

SIMULATIONS_AT_ONCE = 2


class BenchError(Exception):
    """A simulation failed or a measure needed by the model is missing."""


def compose(text, overrides=None, includes=()):
    """A runnable deck from a deck of this project: paths filled in, the corner's header and
    netlist (and any further files) included after the title when the deck does not name
    them, and parameter overrides placed last so that they win."""
    lines = text.splitlines()
    if not lines or not any(line.strip().lower() == ".end" for line in lines):
        raise ValueError("deck has no title or no .end line")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = lines[1:]
    if not any("$SIGNOFF_HEADER" in line for line in body):
        body = [f".include {header}", f".include {netlist}"] + [f".include {ROOT / name}" for name in includes] + body
    body = [line.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist).replace("$ROOT", str(ROOT))
            for line in body]
    end = max(k for k, line in enumerate(body) if line.strip().lower() == ".end")
    extra = [f".param {name}={value}" for name, value in (overrides or {}).items()]
    return "\n".join([lines[0]] + body[:end] + extra + body[end:]) + "\n"


def staircase(levels):
    """The stepped store source of model/harvest_grid.spice and the window of each level."""
    points = [(0.0, 0.0), (1e-6, levels[0])]
    windows = [(FIRST_WINDOW, FIRST_HOLD)]
    t = FIRST_HOLD
    for level in levels[1:]:
        points += [(t, points[-1][1]), (t + EDGE, level)]
        windows.append((t + SETTLE, t + HOLD))
        t += HOLD
    pwl = " ".join(f"{a:.6g} {b:.6g}" for a, b in points)
    return f"Vhold hp 0 dc 0 pwl({pwl})", windows, t


def simulate(name, deck):
    """Run one deck in $SIGNOFF_DIR; returns its log, raises BenchError if ngspice failed."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=900)
    text = (folder / f"{name}.log").read_text(errors="replace")
    problems = fit.spice_errors(text)
    if done.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(problems[:2])}; see {name}.log")
    return text


def grid_levels(emf):
    """The held stores simulated at one EMF: every level but the point the fit leaves out."""
    return [v for v in LEVELS if (emf, v) != (CHECK_EMF, CHECK_VSTORE)]


def harvest_grid(emf):
    source, windows, stop = staircase(grid_levels(emf))
    text = (MODEL / "harvest_grid.spice").read_text()
    text = text.replace("$STORE_STEPS", source).replace("$STOP_TIME", f"{stop:.6g}")
    name = f"harvest_grid_{round(emf * 1000)}mv"
    deck = compose(text, {"emf": emf}).replace("harvest_grid.dat", f"{name}.dat")
    simulate(name, deck)
    data = fit.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / f"{name}.dat",
                           ["v(gate)", "v(vstore)", "i_store", "i_well"])
    points = fit.harvest_points(data, windows)
    settled = points[0][1]
    build = fit.dead_time(data["time"], data["i_store"] - data["i_well"], windows[0][1], settled)
    return [(emf, v, i) for v, i in points], build


def regulator(c_out):
    simulate("regulator", compose((MODEL / "regulator.spice").read_text()))
    data = fit.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "regulator.dat",
                           ["v(vst)", "i(vama)", "i(vamc)", "i(Vob)", "v(VOUT)", "v(voutc)", "v(xreg.en)",
                            "v(xreg.xbias.rs)", "v(PGOOD)", "v(xregs.refok)", "v(xregs.xref.rs)"])
    found = regulator_parameters(data, c_out)
    found.update(selfref_parameters(data, found["v_reg"]))
    return found


def selfref_parameters(data, v_reg):
    """The on-macro reference's start and REFOK delay (instance S, REFSEL at its store) and
    power good's rise (instance A) from the stepped-store regulator run."""
    t, vst = data["time"], data["v(vst)"]
    rs = data["v(xregs.xref.rs)"]
    rs_held = fit.window_mean(t, rs, *OFF_HI)
    t_core = fit.first_crossing(t, rs, 0.5 * rs_held, *BIAS_RAMP)
    if rs_held < 0.02 or t_core is None:
        raise BenchError("regulator: the on-macro reference did not start on the store's first ramp")
    t_ok = fit.first_crossing(t, data["v(xregs.refok)"] - 0.5 * vst, 0.0, t_core, EN_RAMP[1])
    if t_ok is None:
        raise BenchError("regulator: REFOK did not rise before EN's ramp ended")
    t_good = fit.first_crossing(t, data["v(PGOOD)"], 0.6, EN_RAMP[0], ON_HI[1])
    if t_good is None:
        raise BenchError("regulator: PGOOD did not rise on the way up")
    return {"v_ref_on": float(np.interp(t_core, t, vst)), "t_refok": t_ok - t_core,
            "pg_rise": float(np.interp(t_good, t, data["v(VOUT)"])) / v_reg}


def regulator_parameters(data, c_out):
    """Bias, EN, clamp and LDO parameters from the stepped-store regulator run."""
    t, vst, en = data["time"], data["v(vst)"], data["v(xreg.en)"]

    def mean(name, window):
        return fit.window_mean(t, data[name], *window)

    found = {}
    rs_on = mean("v(xreg.xbias.rs)", OFF_LO)
    t_on = fit.first_crossing(t, data["v(xreg.xbias.rs)"], 0.5 * rs_on, *BIAS_RAMP)
    if rs_on < 0.02 or t_on is None:
        raise BenchError("regulator: the bias did not start on the store's first ramp")
    found["v_bias_on"] = float(np.interp(t_on, t, vst))

    # EN against half the store, as the start-up bench judges it
    over = en - 0.5 * vst
    t_rise = fit.first_crossing(t, over, 0.0, *EN_RAMP)
    t_fall = fit.first_crossing(t, over, 0.0, *FALL_RAMP, rising=False)
    if t_rise is None or t_fall is None:
        raise BenchError("regulator: EN did not rise on the way up and fall on the way down")
    found["v_en_rise"] = float(np.interp(t_rise, t, vst))
    found["v_en_fall"] = float(np.interp(t_fall, t, vst))
    if not mean("v(xreg.en)", ON_LO) > 0.8 * mean("v(vst)", ON_LO):
        raise BenchError("regulator: EN is not high at the held 2.0 V on the way down")

    # the rail's own load, from VOUT's decay once EN has fallen
    found["r_rail"] = fit.rail_load(t, data["v(VOUT)"], t_fall + 0.3e-3, FALL_RAMP[1], c_out)

    # store current of bias and LDO core: EN low on the way up, EN high on the way down less
    # the rail's load, which the model draws from VOUT
    found["off"] = [(mean("v(vst)", w), mean("i(vama)", w)) for w in (OFF_LO, OFF_HI)]
    found["on"] = [(mean("v(vst)", w), mean("i(vama)", w) - mean("v(VOUT)", w) / found["r_rail"]) for w in (ON_LO, ON_HI)]
    found["v_reg"] = mean("v(VOUT)", ON_LO)
    if abs(found["v_reg"] - 1.2) > 0.096:
        raise BenchError(f"regulator: VOUT {found['v_reg']:.4f} V at the held 2.0 V store is outside 8 %")

    # clamp: leak conductance at 2.0 V, shunt conductance and knee from the two highest holds
    clamp = [(mean("v(vst)", w), mean("i(vamc)", w)) for w in CLAMP_HOLDS]
    found["clamp"] = clamp
    found["g_leak"] = max(0.0, mean("i(vamc)", ON_LO) / mean("v(vst)", ON_LO))
    found["g_shunt"], found["v_knee"] = fit.threshold_line(clamp[-2:], "clamp")

    # start-up pass current with VOUT held low, against the store
    limit = [(mean("v(vst)", w), mean("i(Vob)", w)) for w in LIMIT_HOLDS]
    found["limit"] = limit
    found["g_lim"], found["v_lim0"] = fit.threshold_line(limit, "pass current")

    # dropout at 10 uA and load regulation, from the LDO with EN held high
    v_ref = mean("v(voutc)", ON_HI)
    t_drop = fit.first_crossing(t, data["v(voutc)"], 0.99 * v_ref, ON_HI[1], FALL_RAMP[1], rising=False)
    if t_drop is None:
        raise BenchError("regulator: the loaded LDO never fell 1 % out of regulation on the way down")
    found["v_drop"] = float(np.interp(t_drop, t, vst) - np.interp(t_drop, t, data["v(voutc)"]))
    found["r_out"] = max(0.0, (mean("v(VOUT)", ON_HI) - v_ref) / DROPOUT_LOAD)
    return found


def stab(vdd):
    deck = compose((ROOT / "benches" / "stab.spice").read_text(), {"vdd": vdd, "iload": STAB_LOAD})
    text = simulate("stab", deck)
    values = fit.printed_values(text)
    if "ugf_khz" not in values or "pm_deg" not in values:
        raise BenchError("stab: no crossover with EN high and the rail in regulation; see stab.log")
    return values["ugf_khz"] * 1e3, values["pm_deg"]


def fresh_harvest():
    text = simulate("harvest_check", compose((ROOT / "benches" / "harvest.spice").read_text(),
                                             {"emf": CHECK_EMF, "vdd": CHECK_VSTORE}))
    values = fit.printed_values(text)
    if "i_store_ua" not in values:
        raise BenchError("harvest_check: no store current; see harvest_check.log")
    return values["i_store_ua"] * 1e-6


def write_parameters(path, harvest, build, reg, ugf, c_store, c_out):
    names = {
        "BOARD_C_STORE": c_store, "BOARD_C_OUT": c_out, "RAIL_R_LOAD": reg["r_rail"],
        "HARVEST_I_SC0": harvest["i_sc0"], "HARVEST_I_SC1": harvest["i_sc1"],
        "HARVEST_G0": harvest["g0"], "HARVEST_G1": harvest["g1"], "HARVEST_T_BUILD": build,
        "BIAS_V_ON": reg["v_bias_on"], "EN_V_RISE": reg["v_en_rise"], "EN_V_FALL": reg["v_en_fall"],
        "BIAS_V_OFF_LO": reg["off"][0][0], "BIAS_I_OFF_LO": reg["off"][0][1],
        "BIAS_V_OFF_HI": reg["off"][1][0], "BIAS_I_OFF_HI": reg["off"][1][1],
        "BIAS_V_ON_LO": reg["on"][0][0], "BIAS_I_ON_LO": reg["on"][0][1],
        "BIAS_V_ON_HI": reg["on"][1][0], "BIAS_I_ON_HI": reg["on"][1][1],
        "CLAMP_G_LEAK": reg["g_leak"], "CLAMP_V_KNEE": reg["v_knee"], "CLAMP_G_SHUNT": reg["g_shunt"],
        "LDO_V_REG": reg["v_reg"], "LDO_R_OUT": reg["r_out"], "LDO_V_DROP": reg["v_drop"],
        "LDO_G_LIM": reg["g_lim"], "LDO_V_LIM0": reg["v_lim0"], "LDO_F_UGF": ugf,
        "REF_V_ON": reg["v_ref_on"], "REF_T_OK": reg["t_refok"], "PGOOD_RISE": reg["pg_rise"],
        "CHECK_EMF": CHECK_EMF, "CHECK_VSTORE": CHECK_VSTORE,
    }
    lines = [f"// {os.environ.get('SIGNOFF_CORNER', '?')}: fitted by model/characterize.py"]
    lines += [f"localparam real {name} = {value:.9g};" for name, value in names.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder):
    """Compile and run the Icarus model; returns {figure: value or None for never}."""
    binary = folder / "aloteg_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                               str(MODEL / "aloteg_model.sv"), str(MODEL / "aloteg_coldstart_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError("the model's run failed; see model.log")
    return model_figures(done.stdout)


def model_figures(text):
    """The testbench's 'name = number' lines, with None for a case that never arrived."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep or not name.isidentifier():
            continue
        word = value.split(",")[0].strip()
        if word == "never":
            found[name] = None
            print(f"note: {name}: {value}")
            continue
        number = float(word)
        if not np.isfinite(number):
            raise BenchError(f"model printed {line!r}")
        found[name] = number
    for name in ("t_rail_ms", "t_store_ms", "t_store_25mv_ms", "i_store_model_ua", "t_rail_selfref_ms",
                 "pgood_delay_ms"):
        if name not in found:
            raise BenchError(f"the model printed no {name}; see model.log")
    return found


def show(name, value, digits=5):
    print(f"{name} = failed" if value is None else f"{name} = {value:.{digits}g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.time()
    board = (ROOT / "benches" / "board.spice").read_text()
    c_store = fit.board_capacitance(board, "board_store", "Cst")
    c_out = fit.board_capacitance(board, "board_out", "Cout")
    vdd = float(os.environ["SIGNOFF_VDD"])

    with concurrent.futures.ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        try:
            grids = [pool.submit(harvest_grid, emf) for emf in sorted(EMFS, reverse=True)]
            reg_job = pool.submit(regulator, c_out)
            stab_job = pool.submit(stab, vdd)
            points, builds = [], {}
            for job, emf in zip(grids, sorted(EMFS, reverse=True)):
                found, builds[emf] = job.result()
                points += found
            harvest = fit.fit_norton(points)
            check_job = pool.submit(fresh_harvest)
            reg = reg_job.result()
            ugf, pm = stab_job.result()
            i_transistor = check_job.result()
        except Exception:
            # runs not yet started are dropped, so a failure ends the bench early
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    # one build-up serves every EMF: the grid's longest, which is within tens of
    # microseconds of the others
    build = max(builds.values())
    write_parameters(folder / "aloteg_model_params.svh", harvest, build, reg, ugf, c_store, c_out)
    with open(folder / "harvest_grid.csv", "w") as table:
        table.write("emf_v,vstore_v,i_store_a\n")
        table.writelines(f"{e:g},{v:.6g},{i:.6g}\n" for e, v, i in points)
    figures = run_model(folder)

    i_model = figures["i_store_model_ua"] * 1e-6
    show("t_rail_ms", figures["t_rail_ms"])
    show("t_store_ms", figures["t_store_ms"])
    show("t_store_25mv_ms", figures["t_store_25mv_ms"])
    show("i_store_err_pct", fit.error_pct(i_model, i_transistor), 4)
    show("i_store_model_ua", i_model * 1e6)
    show("i_store_tran_ua", i_transistor * 1e6)
    show("harvest_fit_rms_ua", harvest["rms"] * 1e6, 3)
    for emf in sorted(builds):
        show(f"t_build_{round(emf * 1000)}mv_us", builds[emf] * 1e6, 4)
    for name in ("v_bias_on", "v_en_rise", "v_en_fall", "v_knee", "v_drop", "v_reg"):
        show(f"{name}_v", reg[name])
    show("iq_off_2v_ua", reg["off"][1][1] * 1e6, 4)
    show("iq_on_2v_ua", reg["on"][0][1] * 1e6, 4)
    show("i_limit_2v_ua", reg["limit"][-1][1] * 1e6, 4)
    show("r_rail_mohm", reg["r_rail"] * 1e-6, 4)
    show("ugf_khz", ugf * 1e-3, 4)
    show("pm_deg", pm, 4)
    show("v_ref_on_v", reg["v_ref_on"])
    show("t_refok_ms", reg["t_refok"] * 1e3, 4)
    show("pgood_rise_pct", reg["pg_rise"] * 100, 4)
    for name in ("t_rail_selfref_ms", "pgood_delay_ms"):
        show(name, figures.get(name))
    for name in ("vout_peak_v", "droop_mv", "t_store_50mv_ms"):
        if name in figures:
            show(f"model_{name}", figures[name])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_s", used.ru_utime + used.ru_stime, 4)
    show("wall_s", time.time() - start, 4)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
