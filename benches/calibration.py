# ==============================================================================
# calibration.py : calibration by the logic on the fitted plant
# ==============================================================================
"""Replica and comparator runs, the plant fitted to them, and the RTL's
bring-up and tracking on that plant, which give the benches their codes."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "tb")]

from zardo import codes as code_words, fit, plant as plant_model  # noqa: E402
from zardo_sim import spice  # noqa: E402

import comparator   # noqa: E402
import driver_runs  # noqa: E402
import runner       # noqa: E402
from bench_output import WORKERS, progress, report  # noqa: E402

# ------------------------------------------------------------------------------
# Calibration constants
# ------------------------------------------------------------------------------

WINDOW_RUNS = 3                       # the replica's window codes, split by point

# Drift runs, relative to the corner's nominal supply
DRIFT_TEMPS = (0.0, 50.0, 100.0)
DRIFT_VDDS  = (0.95, 1.00, 1.05)

# Tracking ramp, every degree
RAMP_TEMPS  = np.linspace(0.0, 100.0, 101)


# ------------------------------------------------------------------------------
# Replica code windows
# ------------------------------------------------------------------------------

def drift_points(setup):
    return [(temp, round(setup.vdd * scale, 6)) for temp in DRIFT_TEMPS for scale in DRIFT_VDDS]


def crossing(zq, reference):
    """First code run whose ZQ reaches the reference (NaN codes were not run)."""
    reached = np.flatnonzero(np.isfinite(zq) & (zq >= reference))
    return int(reached[0]) if reached.size else len(zq) - 1


def replica_decision(zq, reference):
    """The code that a successive-approximation search with an ideal comparator
    ends on, for ZQ rising with code: the last code whose ZQ reads below the
    reference. The codes on both sides of the crossing must have been run."""
    below = np.flatnonzero(np.isfinite(zq) & (zq < reference))
    above = np.flatnonzero(np.isfinite(zq) & (zq >= reference))
    if below.size == 0:
        return 0
    decision = int(below[-1])
    if decision + 1 < len(zq) and (above.size == 0 or above[0] != decision + 1):
        raise ValueError(f"the codes beside the crossing at {decision} were not run")
    return decision


def window(centre, half, step, size):
    return range(max(0, centre - half), min(size, centre + half + 1), step)


# ------------------------------------------------------------------------------
# Replica and comparator runs, plant fit and bring-up
# ------------------------------------------------------------------------------

def calibration_runs(folder, setup, points, comparator_points):
    """(sweeps, own point, comparator figures) for the fit, WORKERS runs at a time."""
    own = (float(setup.temp), round(setup.vdd, 6))
    sweeps_folder = folder / "sweeps"
    coarse_plan = {own: (list(range(0, 64, 8)) + [63], list(range(0, 128, 8)) + [127])}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        coarse_run = pool.submit(driver_runs.replica_sweeps, sweeps_folder, setup, (), (), plan=coarse_plan,
                                 name="coarse")
        # One operating point serves every comparator point, as its deck is the same
        start = comparator.point_start(folder / "comparator", setup)
        comparator_runs = [pool.submit(comparator.comparator_points, folder / "comparator" / f"point{index}", setup,
                                       [point], start) for index, point in enumerate(comparator_points)]
        coarse = coarse_run.result()

        # Windows around the coarse crossings
        term_cross = crossing(coarse[own]["term_zq"], coarse[own]["vmid"])
        swing_cross = crossing(coarse[own]["cur_zq"], plant_model.VREF)
        half = fit.FIT_HALF_WIDTH
        spread = (list(window(term_cross, half + 8, 4, 64)), list(window(swing_cross, half + 8, 4, 128)))
        plan = {point: spread for point in points}
        near = (window(term_cross, 8, 1, 64), window(swing_cross, 8, 1, 128))
        plan[own] = tuple(sorted(set(spread[kind]) | set(near[kind])) for kind in (0, 1))
        items = list(plan.items())
        parts = [dict(items[first::WINDOW_RUNS]) for first in range(min(WINDOW_RUNS, len(items)))]
        window_runs = [pool.submit(driver_runs.replica_sweeps, sweeps_folder, setup, (), (), plan=part,
                                   name=f"window{index}") for index, part in enumerate(parts)]
    sweeps = {}
    for run in window_runs:
        sweeps |= run.result()
    figures = {}
    for run in comparator_runs:
        figures |= run.result()
    return sweeps, own, figures


def calibrate_on_model(folder, setup, local=False):
    """(plant, plant file, codes, presets) from the drift runs, the plant fit
    and the RTL's bring-up on it. With local set, everything runs at the
    run's own temperature and supply alone, with no drift."""
    own = (float(setup.temp), round(setup.vdd, 6))
    if local:
        progress(f"replica and comparator at {own[0]:g} C and {own[1]:g} V alone")
        sweeps, own, comparator_figures = calibration_runs(folder, setup, [], [own])
        progress("plant fit at that point, with no drift")
        plant, residual = fit.plant_at_point(setup.corner, setup.vdd, sweeps[own], comparator_figures[own], own)
    else:
        progress("replica at 0, 50 and 100 C and VDD +/- 5%, comparator at 0, 50 and 100 C")
        nominal = [point for point in drift_points(setup) if math.isclose(point[1], own[1], abs_tol=1e-9)]
        sweeps, own, comparator_figures = calibration_runs(folder, setup, drift_points(setup),
                                                           nominal if own in nominal else nominal + [own])
        progress("plant fit at the corner's own temperature and supply")
        plant, residual = fit.plant_from_sweeps(setup.corner, setup.vdd, sweeps, comparator_figures, centre=own)
    plant.temp = float(setup.temp)
    plant_file = folder / "plant.json"
    plant.save(plant_file)
    report("fit_term_residual_lsb", residual["term"], 4)
    report("fit_swing_residual_lsb", residual["swing"], 4)
    for name in () if local else ("term_drift", "cur_drift"):
        drift = getattr(plant, name)
        report(f"fit_{name}_t1_ppm_per_k", drift.t1 * 1e6, 4)
        report(f"fit_{name}_v1", drift.v1, 4)
    report("fit_offset_mv", plant.offset_v * 1e3, 4)
    report("fit_trim_lsb_mv", plant.trim_lsb_v * 1e3, 4)

    progress("bring-up by the RTL on the model")
    found = runner.run_cases(["bringup"], plant_file, folder / "logic")["bringup"]
    if not found.get("passed"):
        raise spice.SimulationError(f"the logic's bring-up on the model failed: {found}")
    codes = {name: int(found[f"{name}_code"]) for name in ("term", "swing", "trim")}
    for name in ("term", "swing"):
        report(f"{name}_code", codes[name])
        report(f"{name}_code_margin_lsb", min(codes[name], 2 ** code_words.WIDTHS[name] - 1 - codes[name]))
    report("trim_code", codes["trim"])

    # LSBs and distance from the replica's decision
    report("term_lsb_pct", 100 * plant.term_slope / (plant.term_slope * (codes["term"] + plant.term_offset)), 4)
    report("swing_lsb_pct", 100 / (codes["swing"] + plant.cur_offset), 4)
    report("term_code_vs_replica_lsb", codes["term"] - replica_decision(sweeps[own]["term_zq"], sweeps[own]["vmid"]))
    report("swing_code_vs_replica_lsb", codes["swing"] - replica_decision(sweeps[own]["cur_zq"], plant_model.VREF))
    presets = {"taps0": code_words.presets()["taps0"],
               "short": dict(found["short_preset"]), "long": dict(found["long_preset"])}
    return plant, plant_file, codes, presets


# ------------------------------------------------------------------------------
# Codes that tracking holds
# ------------------------------------------------------------------------------

def tracked_codes(plant_file, folder, points):
    """({point: {"term", "swing"}}, {"term", "swing", "trim"} after calibration)
    from the logic's drift case at each (temp, vdd) of points. A drift case
    that does not pass raises."""
    result = runner.run_cases(["drift"], plant_file, folder, points=points)["drift"]
    if not result.get("passed"):
        brief = {name: figure for name, figure in result.items() if name != "drift_points"}
        raise spice.SimulationError(f"the drift case did not pass: {brief}")
    codes = {}
    for point in points:
        found = [held for held in result["drift_points"] if math.isclose(held["temp"], point[0], abs_tol=1e-6)
                 and math.isclose(held["vdd"], point[1], abs_tol=1e-6)]
        if len(found) != 1:
            raise spice.SimulationError(f"the drift case held {len(found)} codes at {point}")
        codes[tuple(point)] = {"term": int(found[0]["term"]), "swing": int(found[0]["swing"])}
    calibrated = {name: int(result["drift_calibrated"][name]) for name in ("term", "swing", "trim")}
    return codes, calibrated


def held_codes(plant, trim, vdd, temps=RAMP_TEMPS):
    """(term codes, swing codes) that the loop holds at each temperature on
    the fitted plant, the last code whose ZQ reads below its reference."""
    held = {"term": [], "cur": []}
    for temp in temps:
        for select, width in (("term", code_words.WIDTHS["term"]), ("cur", code_words.WIDTHS["swing"])):
            below = [code for code in range(2 ** width)
                     if not comparator_high(plant, select, code, trim, temp, vdd)]
            held[select].append(max(below) if below else 0)
    return np.array(held["term"]), np.array(held["cur"])


def comparator_high(plant, select, code, trim, temp, vdd):
    """The plant's comparator without noise: True when ZQ reads above its reference."""
    term, swing = (code, 0) if select == "term" else (0, code)
    cmpp, cmpn = plant.inputs(select, term, swing, temp, vdd)
    offset = plant.offset_v + plant.offset_t1 * (temp - plant_model.T_CENTRE)
    return cmpp - cmpn + offset - plant.trim_volts(trim) > 0
