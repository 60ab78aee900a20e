# ==============================================================================
# drift_runs.py : output stage at the drift points, tracked and frozen
# ==============================================================================
"""The transistor output stage at the drift points (temperature and supply
around the corner's process), once with the codes that tracking holds there
and once with the codes frozen at calibration.

The stage runs behind the real bias and pre-drivers into the short channel,
with its held copy, in one deck for each point and code set. Every ac
analysis solves its operating point afresh, so one ac gives both sides
(driver_runs.paired_admittance), and the replica, whose loops tripled the
stage deck's time, has a deck of its own at each point that holds both
code sets in turn.

The header keeps the corner's supply, and a later .param vdd moves every
source written from {vdd} (ngspice keeps the last definition). Each deck
prints its supply, clock, pre-driver inputs and code lines back, and a deck
whose levels did not follow the point's supply fails.
"""

import copy
import math
import re
from pathlib import Path

import numpy as np

import driver_runs as stage_runs
from zardo_sim import spice

# ------------------------------------------------------------------------------
# Drift constants
# ------------------------------------------------------------------------------

DRIFT_PRESETS = ("taps0", "long")
STAGE_CODES   = ("swing", "term", "pre", "main", "post", "fterm", "fpre", "fmain", "fpost")
LEVEL_TOL_V   = 1e-5                  # echoed levels carry six digits
TEMP_TOL_C    = 0.01


def point_setup(setup, temp, vdd):
    """The run's setup at another temperature and supply. Its header and cells
    are the corner's own, and the supply moves through the deck's params."""
    moved = copy.copy(setup)
    moved.temp, moved.vdd = float(temp), float(vdd)
    return moved


# ------------------------------------------------------------------------------
# Levels that must follow the supply
# ------------------------------------------------------------------------------

def code_nets(name):
    """The code lines of a code, the held copy's when the name starts with f."""
    held = name.startswith("f")
    return [("f" if held else "") + net for net in stage_runs.bit_names(name[1:] if held else name)]


def level_lines(names):
    """Control lines that print the supply, the clock, the pre-driver inputs and
    the code lines of the named codes."""
    nets = ["vdd", "ckp", "ckn"] + [f"d{tap}{side}" for tap in ("pre", "main", "post") for side in "pn"]
    nets += [net for name in names for net in code_nets(name)]
    return [f'echo "level_{net} = $&v({net})"' for net in nets]


def expected_levels(codes, vdd):
    """Each level that level_lines prints for these codes, at the steady bits of data 1."""
    levels = {"vdd": vdd, "ckp": vdd, "ckn": vdd - stage_runs.CLOCK_SWING}
    for tap in ("pre", "main", "post"):
        levels[f"d{tap}p"], levels[f"d{tap}n"] = vdd, vdd - stage_runs.LATCH_SWING
    for name, value in codes.items():
        nets = code_nets(name)
        for bit, net in zip(reversed(range(len(nets))), nets):
            levels[net] = vdd * (value >> bit & 1)
    return levels


def check_levels(found, codes, vdd):
    """Refuse a run whose supply, clock, pre-driver inputs or code lines did not
    sit where the point's supply puts them."""
    wrong = []
    for net, level in expected_levels(codes, vdd).items():
        key = f"level_{net}"
        if key not in found:
            raise ValueError(f"the run printed no {key}")
        if not abs(found[key] - level) <= LEVEL_TOL_V:
            wrong.append(f"{net} at {found[key]:.6g} V, not {level:.6g} V")
    if wrong:
        raise ValueError(f"levels off the supply of {vdd:g} V: " + "; ".join(wrong[:4]))


def check_temperature(text, temp):
    """Refuse a run whose analyses ran anywhere but at temp."""
    used = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not used:
        raise ValueError("the run did no analysis")
    stray = sorted({value for value in used if abs(value - temp) > TEMP_TOL_C})
    if stray:
        raise ValueError(f"analyses ran at {stray} C, not {temp:g} C")


def stage_codes(preset, codes):
    """Every code of the stage and its held copy, by the names of STAGE_CODES."""
    found = dict(preset, term=codes["term"], swing=codes["swing"])
    return found | {"f" + name: value for name, value in found.items() if "f" + name in STAGE_CODES}


def checked_run(deck, folder, name, setup, point, codes, params):
    temp, vdd = point
    text = stage_runs.run_deck(deck, folder, name, setup, includes=[stage_runs.CHANNEL], params=params | {"vdd": vdd})
    found = spice.values(text)
    try:
        check_levels(found, codes, vdd)
        check_temperature(text, temp)
    except ValueError as problem:
        raise spice.SimulationError(f"{name}: {problem}") from None
    return found


def run_name(label, point):
    return f"{label}_{point[0]:g}c_{point[1] * 1e3:.2f}mv".replace(".", "p")


# ------------------------------------------------------------------------------
# Stage and replica at one point
# ------------------------------------------------------------------------------

def drift_deck(setup, presets, names):
    """The stage and its held copy at setup's temperature and supply, through
    the named presets in every data state."""
    vdd = setup.vdd
    deck = stage_runs.Deck(setup.temp)
    stage_runs.stage(deck)
    stage_runs.forced_copy(deck)
    for number, name in enumerate(names):
        if number:
            for tap in ("pre", "main", "post"):
                deck.run(*stage_runs.alter_code(tap, presets[name][tap], vdd),
                         *stage_runs.alter_code(tap, presets[name][tap], vdd, "f"))
        for kind, state in stage_runs.STATES:
            tag = f"{name}_{kind}{state}"
            deck.run(*stage_runs.set_state(kind, state, vdd), *stage_runs.held_point(tag))
            if number == 0 and (kind, state) == ("d", 1):
                deck.run(*level_lines(STAGE_CODES))
            stage_runs.paired_admittance(deck, tag)
    return deck


def read_point(found, names, name):
    """Swing of the first preset and rout of each preset, side and state."""
    first = names[0]
    pads = {f"pad_{side}_{tag}": stage_runs.need(found, f"pad_{side}_{first}_{tag}", name)
            for tag in ("d1", "d0") for side in "pn"}
    rout = []
    for preset in names:
        for tag, side in stage_runs.state_order():
            conductance = stage_runs.need(found, f"g_{side}_{preset}_{tag}", name)
            if conductance <= 0:
                raise spice.SimulationError(f"{name}: {preset} {tag} tx{side} has a conductance of {conductance} S")
            rout.append(1 / conductance)
    try:
        swing = stage_runs.swing_of(pads)
    except ValueError as problem:
        raise spice.SimulationError(f"{name}: {problem}") from None
    return {"swing": swing, "rout": rout}


def run_point(folder, setup, point, codes, presets, names, label):
    """The stage at point = (temp, vdd) with codes = {term, swing}."""
    first = presets[names[0]]
    params = (stage_runs.preset_params(first) | stage_runs.forced_params(first, codes["term"])
              | stage_runs.code_params(term=codes["term"], swing=codes["swing"]))
    name = run_name(label, point)
    found = checked_run(drift_deck(point_setup(setup, *point), presets, names), folder, name, setup, point,
                        stage_codes(first, codes), params)
    return read_point(found, names, name)


def replica_deck(setup, sets, main):
    """The replica beside the stage at taps0, at setup's temperature and supply,
    its ratio printed for each code set in turn (tag _LABEL)."""
    vdd = setup.vdd
    deck = stage_runs.replica_deck(setup, setup.temp)
    for number, (label, codes) in enumerate(sets):
        if number:
            deck.run(*stage_runs.alter_code("term", codes["term"], vdd),
                     *stage_runs.alter_code("swing", codes["swing"], vdd))
        deck.run(*stage_runs.ratio_lines(main, f"_{label}"))
        if number == 0:
            deck.run(*level_lines(STAGE_CODES[:5]), 'echo "level_selcur = $&v(selcur)"')
    return deck


def run_replica(folder, setup, point, sets, main):
    """Replica-to-output ratio error at one point for each (label, codes) of sets."""
    first = sets[0][1]
    params = (stage_runs.preset_params(stage_runs.TAPS0)
              | stage_runs.code_params(term=first["term"], swing=first["swing"]))
    name = run_name("replica", point)
    found = checked_run(replica_deck(point_setup(setup, *point), sets, main), folder, name, setup, point,
                        dict(stage_runs.TAPS0, term=first["term"], swing=first["swing"]), params)
    if not abs(found.get("level_selcur", math.nan) - point[1]) <= LEVEL_TOL_V:
        raise spice.SimulationError(f"{name}: the replica's select is not at the supply")
    return {label: stage_runs.need(found, f"replica_to_output_pct_error_{label}", name) for label, _ in sets}


# ------------------------------------------------------------------------------
# Every point, tracked and frozen
# ------------------------------------------------------------------------------

def deviation_pct(values, reference):
    """Signed deviation of each value from a reference, in %."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("deviation needs a list of finite values")
    if not math.isfinite(reference) or reference <= 0:
        raise ValueError(f"deviation needs a positive reference, got {reference}")
    return [float(value) for value in 100 * (values / reference - 1)]


def check_codes(points, tracked, frozen):
    for point in points:
        if point not in tracked:
            raise ValueError(f"no tracked codes at {point}")
    for codes in [frozen] + [tracked[point] for point in points]:
        stage_runs.code_params(term=codes["term"], swing=codes["swing"])


def drift_rows(folder, setup, points, tracked, frozen, presets):
    """Swing (taps at zero), rout (taps0 and long, every side and state) and the
    replica-to-output ratio error at each drift point, with the tracked codes
    and with the frozen ones.

    points are (temp, vdd) pairs, tracked = {point: {"term", "swing"}} the
    codes that tracking holds there, and frozen = {"term", "swing"} the
    calibrated codes. Swing deviations are against the swing with the frozen
    codes at the corner's own temperature and supply, which is run apart
    when it is not one of the points. rout lists, for each point in turn,
    taps0 and then long in driver_runs.state_order.
    """
    folder = Path(folder)
    points = [(float(temp), round(float(vdd), 6)) for temp, vdd in points]
    tracked = {(float(temp), round(float(vdd), 6)): codes for (temp, vdd), codes in tracked.items()}
    check_codes(points, tracked, frozen)
    for name in DRIFT_PRESETS:
        stage_runs.check_preset(name, presets[name])
    if presets["taps0"] != stage_runs.TAPS0:
        raise ValueError(f"taps0 must be {stage_runs.TAPS0}")
    main = stage_runs.main_current(setup)

    runs = {}
    for point in points:
        for label, codes in (("tracked", tracked[point]), ("frozen", frozen)):
            runs[label, point] = run_point(folder, setup, point, codes, presets, DRIFT_PRESETS, label)
        ratios = run_replica(folder, setup, point, (("tracked", tracked[point]), ("frozen", frozen)), main)
        for label in ("tracked", "frozen"):
            runs[label, point]["replica"] = ratios[label]
    own = (float(setup.temp), round(setup.vdd, 6))
    if own in points:
        reference = runs["frozen", own]["swing"]
    else:
        reference = run_point(folder, setup, own, frozen, presets, ("taps0",), "reference")["swing"]

    rows = {"drift_reference_swing_mvppd": reference * 1e3}
    for label, prefix in (("tracked", "drift_"), ("frozen", "drift_frozen_")):
        found = [runs[label, point] for point in points]
        try:
            rows[f"{prefix}swing_dev_pct"] = deviation_pct([run["swing"] for run in found], reference)
        except ValueError as problem:
            raise spice.SimulationError(f"drift runs: {problem}") from None
        rows[f"{prefix}swing_mvppd"] = [run["swing"] * 1e3 for run in found]
        rows[f"{prefix}rout_ohm"] = [value for run in found for value in run["rout"]]
        rows[f"{prefix}replica_ratio_pct_error"] = [run["replica"] for run in found]

    per_point = len(DRIFT_PRESETS) * len(stage_runs.state_order())
    with open(folder / "drift_rout.csv", "w") as table:
        table.write("codes,temp_c,vdd_v,preset,bits,data,side,rout_ohm\n")
        for label, prefix in (("tracked", "drift_"), ("frozen", "drift_frozen_")):
            values = iter(rows[f"{prefix}rout_ohm"])
            for point in points:
                for name in DRIFT_PRESETS:
                    for tag, side in stage_runs.state_order():
                        table.write(f"{label},{point[0]:g},{point[1]:g},{name},{stage_runs.BITS[tag[0]]},{tag[1]},"
                                    f"tx{side},{next(values):.4f}\n")
    with open(folder / "drift_points.csv", "w") as table:
        table.write("codes,temp_c,vdd_v,term,swing,swing_mvppd,swing_dev_pct,rout_min_ohm,rout_max_ohm,"
                    "replica_ratio_pct_error\n")
        for label, prefix in (("tracked", "drift_"), ("frozen", "drift_frozen_")):
            for index, point in enumerate(points):
                codes = tracked[point] if label == "tracked" else frozen
                rout = rows[f"{prefix}rout_ohm"][index * per_point:(index + 1) * per_point]
                table.write(f"{label},{point[0]:g},{point[1]:g},{codes['term']},{codes['swing']},"
                            f"{rows[f'{prefix}swing_mvppd'][index]:.2f},{rows[f'{prefix}swing_dev_pct'][index]:.3f},"
                            f"{min(rout):.3f},{max(rout):.3f},{rows[f'{prefix}replica_ratio_pct_error'][index]:.4f}\n")
    return rows
