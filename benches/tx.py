#!/usr/bin/env python3
# ==============================================================================
# tx.py : blocks and lane benches of the ZARDO slice
# ==============================================================================
"""Blocks and lane benches of ZARDO.

The short route and the review's decks also run alone, for design runs. Under
signoff the header, cells and run folder come from $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR.

    build/venv/bin/python benches/tx.py lane --corner tt_0v700_25c --out build/runs/lane/tt
"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "tb")]

from zardo import codes as code_words, link, measure, plant, prbs, timing  # noqa: E402
from zardo_sim import kit, runtime, spice  # noqa: E402

import clock_runs   # noqa: E402
import drift_runs   # noqa: E402
import driver_runs  # noqa: E402
import link_runs    # noqa: E402
import runner       # noqa: E402
import select_runs  # noqa: E402
from bench_output import emit, hold_lines, print_lines, progress, report, side_by_side  # noqa: E402
from calibration import calibrate_on_model, drift_points, held_codes, tracked_codes  # noqa: E402
from lane_timing import BIT_RATE, BITS, CLOCK, GRID, PIPELINE, RESET_AT, TAIL, UI, WORD  # noqa: E402

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------

CAL_PERIOD  = 8e-9                    # comparator clock, 125 MHz
RCAL        = plant.RCAL
VREF        = plant.VREF
RAMP        = 0.5e-9                  # supplies rise from zero, as at power-up
STEP        = 1e-12
LANE_STEPS  = (2.5e-12, 2e-12, 1.9e-12)   # maximum steps, the next after a stall; design notes, lane run time
CLOCK_STEPS = (3e-12, 2.5e-12, 2e-12)     # the clock-only run, which only finds the word grid
DUTY        = {"tt": 0.50, "ss": 0.49, "ff": 0.51}
EDGE        = 15e-12
CLOCK_SWING = 0.30                    # bench clock, per side, high at VDD
WIDTHS      = code_words.WIDTHS

# Short route
SHORT_WINDOW = 0.65
SHORT_BITS   = 127                    # one PRBS7 period, to keep CI within its CPU time
SHORT_SETTLE = 4.5e-9                 # first ck2g edge to the first compared far-end bit
EDGE_MATCH   = 2e-12                  # the short route's ck2g against the clock-only run's
LONG_WINDOW  = 0.45

# Kit cells from the schematic netlist, as the extracted one holds aF
# parasitics that made the lane run six times slower.
DFF = "DFFHQNx1_ASAP7_75t_R"          # CLK D QN VDD VSS
INV = "INVx1_ASAP7_75t_R"             # A VDD VSS Y
KIT_SCHEMATIC = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.cdl"


def bit_names(name):
    return [f"{name}{bit}" for bit in reversed(range(WIDTHS[name]))]


def process_of(setup):
    return os.environ.get("SIGNOFF_PROCESS") or spice.corners()[setup.corner]["process"]


def fitted_drivers(folder, setup, codes, presets):
    """The link model's driver for each named preset, fitted at that preset's
    codes and levels into the channel of the same name, one run a preset
    side by side: {name: (driver, details)}. It prints nothing."""
    return side_by_side({name: (link_runs.driver_parameters, folder / "link" / name, setup, codes[name]["term"],
                                codes[name]["swing"], preset, name) for name, preset in presets.items()})


def report_drivers(fitted):
    """The fitted drivers' figures, and a progress line for a TX node at the fit's floor."""
    for name, (driver, details) in fitted.items():
        for direction in details["floored"]:
            progress(f"{name} preset: the pad's {direction} ({details[f'pad_{direction}_ps']:.2f} ps) is as fast "
                     f"as the tap current allows, so its TX node stands at the fit's floor")
        for figure, value in link_runs.driver_figures(driver).items():
            report(f"{figure}_{name}", value, 4)
    return {name: driver for name, (driver, _) in fitted.items()}


def model_driver(folder, setup, codes, presets):
    """The link model's driver for each named preset at the same codes, with its figures printed."""
    return report_drivers(fitted_drivers(folder, setup, {name: codes for name in presets}, presets))


# ------------------------------------------------------------------------------
# Blocks bench
# ------------------------------------------------------------------------------

def temperature_end(setup):
    """True in signoff's run of a row's temperature end, where only the calibration and the
    output stage's rows are asked."""
    if not setup.under_signoff:
        return False
    own = float(spice.corners()[setup.corner]["temp"])
    return is_temperature_folder(Path(os.environ["SIGNOFF_DIR"]).name) or \
        abs(float(setup.temp) - own) > 1e-9


def is_temperature_folder(name):
    """A run folder of a row's temperature end: _temp_T among its parameters."""
    return re.search(r"_temp_-?[0-9.]+(_|$)", name) is not None


def driver_report(rows):
    """The output stage's figures, with a labelled line on stderr for each resistance."""
    for value in rows["rout_ohm"]:
        report("rout_ohm", value, 5)
    for name in driver_runs.PRESETS:
        report(f"rout_{name}_min_ohm", min(state[3] for state in rows["rout_states"] if state[0] == name), 5)
    for value in rows["rout_8ghz_ohm"]:
        report("rout_8ghz_ohm", value, 5)
    for value in rows["rout_12g5_ohm"]:
        report("rout_12g5_ohm", value, 5)
    for name, tag, side, low, high, highest in rows["rout_states"]:
        print(f"rout of {driver_runs.state_label(name, tag, side)}: {low:.2f} ohm at DC, "
              f"{high:.2f} ohm 1/Re(Y) at 8 GHz, {highest:.2f} ohm at 12.5 GHz", file=sys.stderr, flush=True)
    report("swing_mvppd", rows["swing_mvppd"], 5)
    for name in ("deemph_min_db", "deemph_max_db"):
        report(name, round(rows[name], 2), 4)
    report("deemph_reversals", rows["deemph_reversals"])
    report("branch_kohm", rows["branch_kohm"], 4)
    report("unit_current_ua", rows["unit_current_ua"], 5)
    report("unit_error_pct", rows["unit_error_pct"], 4)
    main, post, pre, tap, error = rows["unit_worst"]
    progress(f"worst unit error {error:.2f}% on the {tap} tap at main {main}, post {post}, pre {pre}")
    for name, value in zip(driver_runs.PRESETS, rows["preset_unit_error_pct"]):
        report("preset_unit_error_pct", value, 4)
        progress(f"preset unit error of {name}: {value:.2f}%")
    progress(f"pair and tail minima at the transition bits of {' and '.join(rows['largest_presets'])}, "
             f"lowest pad {rows['largest_low_pad_mv']:.1f} mV")
    for name in ("tap_pair_gm_gds_min", "tap_pair_vds_min_mv", "tail_gm_gds_min", "tail_vds_min_mv"):
        report(name, rows[name], 4)


def drift_report(drift, points, tracked):
    report("drift_reference_swing_mvppd", drift["drift_reference_swing_mvppd"], 5)
    for prefix in ("drift_", "drift_frozen_"):
        for name in ("swing_dev_pct", "rout_ohm", "replica_ratio_pct_error"):
            for value in drift[prefix + name]:
                report(prefix + name, value, 5)
    for index, point in enumerate(points):
        progress(f"drift point {point[0]:g} C {point[1]:g} V: tracked term {tracked[point]['term']} "
                 f"swing {tracked[point]['swing']}, swing {drift['drift_swing_mvppd'][index]:.1f} mVppd tracked "
                 f"and {drift['drift_frozen_swing_mvppd'][index]:.1f} mVppd frozen")


def blocks(folder, setup):
    _, plant_file, codes, presets = calibrate_on_model(folder, setup, local=temperature_end(setup))

    if temperature_end(setup):
        progress("output stage with the logic's codes")
        driver_report(driver_runs.driver_rows(folder / "driver", setup, codes["term"], codes["swing"], presets))
        progress(f"{setup.temp:g} C is a temperature end of {setup.corner}: the rows asked here are printed")
        return 0

    progress("output stage with the logic's codes, link model's short-channel driver and tracking loops on the "
             "model, side by side")
    found = side_by_side({
        "rows": (driver_runs.driver_rows, folder / "driver", setup, codes["term"], codes["swing"], presets),
        "drivers": (fitted_drivers, folder, setup, {"short": codes}, {"short": presets["short"]}),
        "loops": (runner.run_cases, ["ramp", "supply_step"], plant_file, folder / "loops")})
    driver_report(found["rows"])

    progress("link model, short channel")
    driver = report_drivers(found["drivers"])["short"]
    bits = prbs.prbs7(4 * prbs.prbs7_period())
    report("model_eye_mv_short", link.eye_height(driver, "short", presets["short"], bits, 0.65) * 1e3, 4)
    report("model_bound_mv_short", link.short_bound(driver) * 1e3, 4)

    progress("tracking loops on the model")
    loops = found["loops"]
    failed = []
    for case, figures in (("ramp", ("ramp_swing_dev_pct", "ramp_code_moves", "ramp_term_code_min",
                                    "ramp_term_code_max", "ramp_swing_code_min", "ramp_swing_code_max")),
                          ("supply_step", ("step_recovery_us",))):
        if not loops[case].get("passed"):
            progress(f"the {case} case did not pass on this corner's plant: {loops[case]}")
            failed.append(case)
        missing = [name for name in figures if name not in loops[case]]
        if missing:
            raise spice.SimulationError(f"the {case} case printed no {missing}: {loops[case]}")
        for name in figures:
            report(name, loops[case][name], 4)

    if failed:
        raise spice.SimulationError(f"loop cases that did not pass on this corner's plant: {failed}")
    return 0


def drift(folder, setup, plant_file, codes, presets):
    """The codes that the tracking loop holds at the drift points, and the
    transistor output stage there with those codes and with the codes frozen."""
    progress("codes held at the drift points")
    points = drift_points(setup)
    tracked, calibrated = tracked_codes(plant_file, folder / "drift", points)
    progress(f"after calibration term {calibrated['term']} swing {calibrated['swing']}, held: "
             + "; ".join(f"{temp:g} C {vdd:.4g} V term {held['term']} swing {held['swing']}"
                         for (temp, vdd), held in tracked.items()))

    progress("output stage at the drift points, with the held codes and with the codes frozen")
    started = os.times()
    rows = drift_runs.drift_rows(folder / "drift", setup, points, tracked,
                                 {"term": codes["term"], "swing": codes["swing"]}, presets)
    finished = os.times()
    drift_report(rows, points, tracked)
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    progress(f"drift runs: {cpu:.1f} CPU seconds")


def review(folder, setup):
    """Design runs of the review's cases alone, as the lane bench runs them
    beside the long route."""
    _, plant_file, codes, presets = calibrate_on_model(folder, setup)
    review_runs(folder, setup, plant_file, codes, presets)
    return 0


def review_runs(folder, setup, plant_file, codes, presets):
    """Block runs of the design review's cases, on the logic's codes, and the
    output stage at the drift points."""
    drift(folder, setup, plant_file, codes, presets)

    progress("replica against the output stage")
    for name, value in driver_runs.replica_rows(folder / "replica", setup, codes["term"], codes["swing"]).items():
        report(name, value, 4)
    swing_range = driver_runs.dac_range_rows(folder / "dac_range", setup, codes["term"], codes["swing"])
    for name, value in swing_range.items():
        report(name, value, 4)
    text = spice.run((ROOT / "benches" / "decks" / "replica_switch.sp").read_text(), folder / "replica_switch",
                     "replica_switch", setup,
                     params=driver_runs.code_params(term=codes["term"], swing=codes["swing"]))
    switched = spice.values(text)
    for figure, name in (("mux_settle_ns", "r8_mux_settle_ns"), ("zq_settle_startup_ns", "s1_zq_settle_after_startup_ns")):
        if figure not in switched:
            raise spice.SimulationError(f"replica_switch printed no {figure}")
        report(name, switched[figure], 4)
    for name, value in driver_runs.term_step_rows(folder / "term_step", setup, codes["term"]).items():
        report(name, value, 4)
    for name, value in driver_runs.mismatch_rows(folder / "mismatch", setup, codes["term"], codes["swing"]).items():
        report(name, value, 4)

    progress("clock chain and muxes")
    for name, value in (clock_runs.clock_chain_rows(folder / "clock", setup)
                        | clock_runs.mux_rows(folder / "mux", setup)).items():
        report(name, value, 5)


def selects(folder, setup, codes, states=select_runs.CI_STATES):
    """The output level across the tracking loop's select changes, with the logic's codes."""
    progress("output level across the tracking loop's select changes")
    kit_file = lane_kit(folder / "select")
    for name, value in select_runs.select_rows(folder / "select", setup, codes, kit_file, INV, DFF,
                                               states=states).items():
        report(name, value, 4)


def select(folder, setup):
    """Design runs of the select deck alone, after the calibration, in both data states."""
    _, _, codes, _ = calibrate_on_model(folder, setup)
    selects(folder, setup, codes, select_runs.DATA_STATES)
    return 0


# ------------------------------------------------------------------------------
# Whole lane deck
# ------------------------------------------------------------------------------

# Ground pins of zardo_tx in order, each returned through its own meter. vss
# carries the pads and wire loads.
GROUNDS = (("wires", "vss"), ("bias", "vssbias"), ("clock", "vssclock"), ("dividers", "vssdivider"),
           ("converters", "vssconverter"), ("tree", "vsstree"), ("latches", "vsslatch"), ("mux_main", "vssmain"),
           ("mux_post", "vsspost"), ("mux_pre", "vsspre"), ("driver", "vssdriver"), ("replica", "vssreplica"),
           ("comparator", "vsscomparator"))

# Latch, mux and pre-driver outputs, whose peaks are held under 1.1 VDD
PEAK_NODES = [f"v(xtx.l{name}{side})" for name in "abcdefg" for side in "pn"]
PEAK_NODES += [f"v(xtx.xmux{tap}.m{side})" for tap in ("pre", "main", "post") for side in "pn"]
PEAK_NODES += [f"v(xtx.{tap}{side})" for tap in ("pre", "main", "post") for side in "pn"]

SAVED = ["v(rxp)", "v(rxn)", "i(vmeter)", "v(ck2g)", "v(xtx.ck2b)", "v(xtx.ck8p)", "v(xtx.ck8n)",
         "v(xtx.ck8lp)", "v(xtx.ck8ln)", "v(xtx.even)", "v(xtx.odd)"]
SAVED += [f"v(d{index})" for index in range(8)]
SAVED += [f"i(vm_{name})" for name, _ in GROUNDS]
SAVED += PEAK_NODES


def code_sources(name, value, change=None):
    """Code lines at vdd or 0, most significant bit first. change = (time, new
    value) steps the code there with the bench's edge, as tracking does."""
    if not 0 <= value < 2 ** WIDTHS[name]:
        raise ValueError(f"{name} code {value} does not fit {WIDTHS[name]} bits")
    lines = []
    for bit, net in zip(reversed(range(WIDTHS[name])), bit_names(name)):
        level = "{vdd}" if value >> bit & 1 else "0"
        if change is None or (change[1] >> bit & 1) == (value >> bit & 1):
            lines.append(f"v{net} {net} 0 {level}")
        else:
            new = "{vdd}" if change[1] >> bit & 1 else "0"
            lines.append(f"v{net} {net} 0 pwl(0 {level} {change[0]:.6g} {level} {change[0] + EDGE:.6g} {new})")
    return lines


def worst_step(low, high, calibrated, width):
    """(from, to): the one-LSB step between two codes of low..high that
    switches the most code bits. Of equal steps the one nearest the
    calibrated code is taken, from its code nearer the calibrated one."""
    for value in (low, high, calibrated):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
            raise ValueError(f"code {value!r} does not fit {width} bits")
    if high <= low:
        raise ValueError(f"the code range {low}..{high} holds no step")

    def distance(code):
        return abs(int(code) - int(calibrated))

    pairs = [(code, code + 1) for code in range(int(low), int(high))]
    lower, upper = max(pairs, key=lambda pair: (bin(pair[0] ^ pair[1]).count("1"), -min(map(distance, pair))))
    return (lower, upper) if distance(lower) <= distance(upper) else (upper, lower)


def pulse_clock(name, node, period, high, delay):
    return f"v{name} {node} 0 pulse(0 {{vdd}} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})"


def lane_deck(setup, codes, stop, data=None, kit_file=None, steps=None, select_change=None, channel="long",
              max_step=LANE_STEPS[0]):
    """The whole transistor lane into the long or the short channel. data is
    None for the clock-only first run."""
    period = 1 / CLOCK
    high = period * DUTY[process_of(setup)] - EDGE
    ramp = f"pwl(0 0 {RAMP:.3g} {{vdd}})"
    steps = steps or {}
    lines = [f".include {kit_file}", f"vdd vdd 0 {ramp}", f"vbench vddbench 0 {ramp}", f"vtt vtt 0 {ramp}",
             "vmeter vssdata 0 0", "ven en vdd 0"]
    lines += [f"vm_{name} vss_{name} vssdata 0" for name, _ in GROUNDS]

    # Bench clock through 50 ohm
    low_level = f"{{vdd-{CLOCK_SWING}}}"
    lines += [
        f"vckp ckpsource 0 pulse({low_level} {{vdd}} {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})",
        f"vckn cknsource 0 pulse({{vdd}} {low_level} {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})",
        "rckp ckpsource ckinp 50", "rckn cknsource ckinn 50"]

    # Reset and comparator clock through kit inverters
    lines += [f"vrst rstsource 0 pwl(0 0 {RAMP:.3g} {{vdd}} {RESET_AT:.6g} {{vdd}} {RESET_AT + 20e-12:.6g} 0)",
              f"xrstinv rstsource vddbench 0 rstb {INV}",
              pulse_clock("cmpck", "cmpcksource", CAL_PERIOD, CAL_PERIOD / 2 - EDGE, RESET_AT),
              f"xcmpckinv cmpcksource vddbench 0 cmpck {INV}"]

    # Tap, code and select lines
    for name in ("pre", "main", "post", "term", "swing", "trim"):
        lines += code_sources(name, codes[name], steps.get(name))
    if select_change is None:
        lines += ["vselterm selterm 0 {vdd}", "vselcur selcur 0 0"]
    else:
        at = select_change
        lines += [f"vselterm selterm 0 pwl(0 {{vdd}} {at:.6g} {{vdd}} {at + EDGE:.6g} 0)",
                  f"vselcur selcur 0 pwl(0 0 {at + 0.1e-9:.6g} 0 {at + 0.1e-9 + EDGE:.6g} {{vdd}})"]
    lines += ["vseltrim seltrim 0 0"]

    # RCAL returns through the replica's meter, so its current is counted
    lines += [f"rcal zq vss_replica {RCAL}", f"vvref vrefsource 0 {VREF}", "rvref vrefsource vref 1k"]

    # Comparator flip-flop
    lines += [f"xcmpff cmpck cmpout cmpq vddbench 0 {DFF}"]

    # Data flip-flops on ck2g, QN carrying the bit
    for index in range(8):
        source = data[index] if data is not None else "0"
        lines += [f"vdata{index} dsource{index} 0 {source}",
                  f"xdinv{index} dsource{index} vddbench 0 dbar{index} {INV}",
                  f"xff{index} ck2g dbar{index} d{index} vddbench 0 {DFF}"]

    # Lane
    pins = ["ckinp ckinn rstb en", " ".join(f"d{index}" for index in range(8)), "ck2g",
            " ".join(bit_names("pre") + bit_names("main") + bit_names("post")),
            " ".join(bit_names("term")), " ".join(bit_names("swing")),
            "selterm selcur seltrim zq vref cmpp cmpn cmpck", " ".join(bit_names("trim")),
            "cmpout txp txn vdd", " ".join(f"vss_{name}" for name, _ in GROUNDS)]
    lines.append("xtx " + " ".join(pins) + " zardo_tx")

    # Channel and far-end termination
    lines += [f"xchannel txp txn rxp rxn zardo_channel_{channel}",
              "cfarp rxp 0 {150f*cscale}", "cfarn rxn 0 {150f*cscale}",
              "rfarp rxp vtt 50", "rfarn rxn vtt 50"]

    # The run starts from zero with the supplies, as at power-up. The kit
    # flip-flops and the tree have no operating point at the fast corner.
    lines += [".save " + " ".join(SAVED), f".tran {STEP:.3g} {stop:.6g} 0 {max_step:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
              "wrdata lane.dat " + " ".join(SAVED), ".endc"]
    return "\n".join(lines)


def data_sources(first_edge, words, serial):
    """PWL of each flip-flop's input, changing half a ck2g period before each edge."""
    sources = []
    for index in range(8):
        level = serial[index]
        points = [f"0 {'{vdd}' if level else '0'}"]
        for word in range(1, words):
            new = serial[word * 8 + index]
            if new != level:
                change = first_edge + (word - 0.5) * WORD
                points.append(f"{change:.6g} {'{vdd}' if level else '0'} {change + EDGE:.6g} {'{vdd}' if new else '0'}")
                level = new
        sources.append("pwl(" + " ".join(points) + ")")
    return sources


# ------------------------------------------------------------------------------
# Lane bench
# ------------------------------------------------------------------------------

def lane_kit(folder):
    kit_file = folder / "kit_cells.sp"
    kit.extract([DFF, INV], kit_file, Path(os.environ["PDK_ROOT"]) / KIT_SCHEMATIC)
    return kit_file


def lane_clock(folder, setup, codes, kit_file, channel, max_steps=CLOCK_STEPS):
    """Clock-only run: the first ck2g rising edge of the word grid after reset."""
    progress("lane, clock-only run")
    run_stepped(lambda max_step: lane_deck(setup, codes, RESET_AT + 1.6e-9, kit_file=kit_file, channel=channel,
                                           max_step=max_step),
                folder, "lane_clock", setup, channel, max_steps, minutes=20)
    table = spice.read_table(folder / "lane.dat")
    edges = timing.crossings(table["time"], table["v(ck2g)"], setup.vdd / 2, True)
    edges = edges[edges > RESET_AT]
    if edges.size < 3:
        raise spice.SimulationError(f"ck2g shows {edges.size} rising edges in 1.6 ns after reset")
    periods = np.diff(edges[-3:])
    if np.max(np.abs(periods - WORD)) > 5e-12:
        raise spice.SimulationError(f"ck2g periods {periods * 1e12} ps, not {WORD * 1e12:.0f} ps")
    first_edge = edges[-1] - WORD * round((edges[-1] - edges[0]) / WORD)
    report("div_first_edge_ns", (first_edge - RESET_AT) * 1e9)
    return first_edge


def lane_run(folder, setup, codes, kit_file, first_edge, stop, channel, steps=None, select_change=None,
             max_steps=LANE_STEPS):
    """The whole lane with PRBS7 from the flip-flops up to stop: its saved waveforms."""
    words = int(math.ceil((stop - first_edge) / WORD)) + 2
    serial = prbs.prbs7(words * 8)
    progress(f"lane, {stop * 1e9:.1f} ns into the {channel} channel")
    data = data_sources(first_edge, words, serial)
    run_stepped(lambda max_step: lane_deck(setup, codes, stop, data, kit_file, steps, select_change=select_change,
                                           channel=channel, max_step=max_step),
                folder, "lane", setup, channel, max_steps, minutes=40)
    return spice.read_table(folder / "lane.dat")


def run_stepped(deck, folder, name, setup, channel, max_steps, minutes):
    """Run deck(max_step) at each maximum step in turn until one does not
    stall with "timestep too small"."""
    for attempt, max_step in enumerate(max_steps):
        try:
            return spice.run(deck(max_step), folder, name, setup, minutes=minutes,
                             includes=["circuits/zardo_tx.sp", f"channels/zardo_channel_{channel}.sp"])
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or attempt == len(max_steps) - 1:
                raise
            progress(f"{channel} {name}: timestep too small at {max_step * 1e12:.1f} ps maximum step, run again")


def far_end_bits(table, compare_start, bits, window_ui):
    """The far end on the lane's grid, sliced at its best phase and aligned
    with PRBS7: (grid, far, first compared UI, bits sent, errors, bits
    compared, eye height with the bits sent)."""
    grid, far = measure.resample(table["time"], table["v(rxp)"] - table["v(rxn)"], GRID)
    compare_start = grid[0] + round((compare_start - grid[0]) / GRID) * GRID
    compare_stop = compare_start + bits * UI
    phase = measure.best_phase(grid, far, UI, compare_start, compare_stop, window_ui)
    received = measure.slice_bits(grid, far, UI, compare_start + phase, bits)
    periodic = prbs.prbs7(bits + prbs.prbs7_period())
    offset, errors, compared = measure.align(received, periodic, prbs.prbs7_period())
    sent = periodic[offset:offset + bits]
    height, _ = measure.eye_height(grid, far, UI, compare_start, compare_stop, window_ui, sent)
    return grid, far, compare_start, sent, errors, compared, height


def lane(folder, setup, eye_png=None, max_step=None):
    if temperature_end(setup):
        progress("calibration at the temperature end, then the output level across the select changes")
        _, _, codes, _ = calibrate_on_model(folder, setup, local=True)
        selects(folder, setup, codes)
        progress(f"{setup.temp:g} C is a temperature end of {setup.corner}: the rows asked here are printed")
        return 0

    vdd = setup.vdd
    lane_steps, clock_steps = (LANE_STEPS, CLOCK_STEPS) if max_step is None else ((max_step,), (max_step,))
    plant, plant_file, found, presets = calibrate_on_model(folder, setup)

    # Tracking steps across the worst carry
    term_held, swing_held = held_codes(plant, found["trim"], vdd)
    starts = {}
    for name, held in (("term", term_held), ("swing", swing_held)):
        report(f"lane_{name}_range_min", held.min())
        report(f"lane_{name}_range_max", held.max())
        starts[name] = worst_step(int(held.min()), int(held.max()), found[name], WIDTHS[name])
        report(f"{name}_step_from", starts[name][0])
        report(f"{name}_step_to", starts[name][1])
        report(f"lane_{name}_from_calibrated_lsb", starts[name][0] - found[name])
    codes = dict(presets["long"], term=starts["term"][0], swing=starts["swing"][0], trim=found["trim"])
    short_codes = dict(presets["short"], term=found["term"], swing=found["swing"], trim=found["trim"])
    # Clock-only run beside the link model's drivers
    kit_file = lane_kit(folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        clock_run = pool.submit(hold_lines, lane_clock, folder, setup, codes, kit_file, "long", clock_steps)
        drivers = report_drivers(fitted_drivers(folder, setup, {"long": codes, "short": short_codes},
                                                {"long": presets["long"], "short": presets["short"]}))
        first_edge, clock_lines = clock_run.result()
    print_lines(clock_lines)
    driver, short_driver = drivers["long"], drivers["short"]

    # Long and short routes side by side
    compare_start = first_edge + PIPELINE
    stop = compare_start + BITS * UI + TAIL
    steps = {"term": (compare_start + 0.4 * BITS * UI, starts["term"][1]),
             "swing": (compare_start + 0.6 * BITS * UI, starts["swing"][1])}
    short_start = first_edge + SHORT_SETTLE
    short_stop = short_start + SHORT_BITS * UI + TAIL
    def beside():
        short_table = lane_run(folder / "short", setup, short_codes, kit_file, first_edge, short_stop, "short",
                               max_steps=lane_steps)
        review_runs(folder / "review", setup, plant_file, found, presets)
        return short_table

    with ThreadPoolExecutor(max_workers=2) as pool:
        long_run = pool.submit(lane_run, folder, setup, codes, kit_file, first_edge, stop, "long", steps,
                               select_change=compare_start + BITS * UI / 2, max_steps=lane_steps)
        beside_run = pool.submit(hold_lines, beside)
        table = long_run.result()
        short_table, beside_lines = beside_run.result()
    print_lines(beside_lines)
    t = table["time"]

    # Far-end slicer, aligner and eye
    progress("lane measurements")
    grid, far, compare_start, sent, errors, compared, height = far_end_bits(table, compare_start, BITS, LONG_WINDOW)
    report("errors_long", errors)
    report("bits_long", compared)
    report("eye_mv_long", height * 1e3, 4)
    if eye_png:
        from zardo import eye_plot
        eye_plot.plot_eye(eye_png, grid, far, UI, compare_start, compare_start + BITS * UI,
                          f"Long channel, far end, {setup.corner} (transistors)", LONG_WINDOW, sent)

    # Model on the same bits
    model_height = link.eye_height(driver, "long", presets["long"], sent, LONG_WINDOW)
    report("model_eye_mv_long", model_height * 1e3, 4)
    report("model_eye_error_pct", 100 * abs(model_height - height) / height, 4)

    # Energy over two PRBS7 periods, of the slice and of each block
    power = measure.average_power(t, table["i(vmeter)"], vdd, compare_start, prbs.prbs7_period() * UI, 2)
    report("energy_pj_per_bit", measure.energy_per_bit(power, BIT_RATE), 4)
    report("slice_ma", power / vdd * 1e3, 4)
    energy_rows(table, compare_start, vdd)
    peak_rows(table, first_edge, vdd)

    skew = interface_rows(table, first_edge, stop, vdd, codes)

    same_word_grid(short_table, first_edge, vdd)
    short_png = None if eye_png is None else Path(eye_png).with_name("eye_short.png")
    short_figures(folder / "short", setup, short_table, first_edge, short_start, SHORT_BITS, "short",
                  short_driver, presets["short"], short_png)

    # Eyes at 1e-12 against the stated budget
    rate_eyes(folder, setup, skew, {"long": (driver, codes, presets["long"], sent),
                                    "short": (short_driver, short_codes, presets["short"], prbs.prbs7(SHORT_BITS))})
    return 0


def energy_rows(table, start, vdd):
    """Energy per bit of each block over two PRBS7 periods from start. The
    blocks must add up to the slice's energy within 0.1%."""
    try:
        blocks = measure.energy_by_block(table["time"], {name: table[f"i(vm_{name})"] for name, _ in GROUNDS},
                                         table["i(vmeter)"], vdd, start, prbs.prbs7_period() * UI, 2, BIT_RATE)
    except ValueError as problem:
        raise spice.SimulationError(f"energy by block: {problem}") from None
    for name, value in blocks.items():
        report(f"energy_pj_per_bit_{name}", value, 4)
    report("energy_blocks_sum_pj_per_bit", sum(blocks.values()), 4)


def peak_rows(table, first_edge, vdd):
    """Highest level of every latch, mux and pre-driver output after the
    first ck2g edge, each on stderr, and the highest over vdd."""
    try:
        highest = measure.peaks(table["time"], {node: table[node] for node in PEAK_NODES}, first_edge,
                                table["time"][-1])
        worst, ratio = measure.highest_over_supply(highest, vdd)
    except ValueError as problem:
        raise spice.SimulationError(f"peaks: {problem}") from None
    for node, value in highest.items():
        emit(f"peak of {node}: {value * 1e3:.1f} mV ({value / vdd:.3f} VDD)", sys.stderr)
    progress(f"highest peak at {worst}, {highest[worst] * 1e3:.1f} mV")
    report("peak_over_vdd", ratio, 4)


def far_end_noise(folder, setup, term, swing, preset, which):
    """Differential noise at the far end (V rms) of the output stage at the
    preset's codes, its channel and both terminations, from a .noise run of
    link_driver.sp with every tap on txp. It is integrated from 1 MHz, well
    below the tracking loop's steps, up to the bit rate."""
    netlist = Path(setup.netlist_path).read_text() if setup.under_signoff else spice.design_netlist()
    params = driver_runs.code_params(term=term, swing=swing)
    params |= link_runs.preset_params(preset) | link_runs.top_settings((ROOT / "circuits" / "zardo_tx.sp").read_text())
    deck = link_runs.deck_text(netlist, which)
    deck = deck[:deck.index(".control")] + "\n".join([
        ".control", "op", "noise v(rxp,rxn) iacp dec 10 1meg 16g", "setplot noise2",
        'echo "far_noise_v = $&onoise_total"', ".endc"])
    text = spice.run(deck, folder, "far_noise", setup, includes=[f"channels/zardo_channel_{which}.sp"], params=params)
    found = spice.values(text)
    if "far_noise_v" not in found or not found["far_noise_v"] > 0:
        raise spice.SimulationError(f"far_noise at {setup.corner}: no far-end noise printed; see {folder}")
    return found["far_noise_v"]


def rate_eyes(folder, setup, skew, routes):
    """The model's eye at 1e-12 on each route, {name: (driver, codes, preset,
    bits)}, against the stated budget with the lane's tap skew and the
    route's own far-end noise."""
    progress("eyes at 1e-12")
    noise = side_by_side({name: (far_end_noise, folder / "link" / name / "noise", setup, codes["term"],
                                 codes["swing"], preset, name)
                          for name, (_, codes, preset, _) in routes.items()})
    for name, (driver, _, preset, bits) in routes.items():
        budget = link.stated_budget(skew, noise[name])
        if name == "long":
            for term in budget.terms:
                scale, unit = (1e12, "ps") if term.unit == "s" else (1e3, "mV")
                print(f"note: budget {term.name} {term.value * scale:.4g} {unit}"
                      f"{' rms' if term.random else ''} at {name}, {term.source}")
            report("ber_rj_ps", budget.rj_rms * 1e12, 4)
            report("ber_duty_edge_ps", budget.duty_edge * 1e12, 4)
            report("ber_tap_skew_ps", budget.tap_skew * 1e12, 4)
        report(f"noise_far_mv_{name}", noise[name] * 1e3, 4)
        report(f"ber_noise_mv_{name}", budget.noise_rms * 1e3, 4)
        found = link.eye_at_rate(driver, name, preset, bits, budget)
        report(f"ber_height_mv_{name}", found.height * 1e3, 4)
        report(f"ber_width_ui_{name}", found.width, 4)


# ------------------------------------------------------------------------------
# Short route
# ------------------------------------------------------------------------------

def short(folder, setup, eye_png=None, bits=SHORT_BITS, settle=SHORT_SETTLE, channel="short"):
    """Design run of one route alone, the whole lane at the calibrated codes, into the short
    channel unless another is given."""
    plant, plant_file, found, presets = calibrate_on_model(folder, setup)
    codes = dict(presets[channel], term=found["term"], swing=found["swing"], trim=found["trim"])
    driver = model_driver(folder, setup, codes, {channel: presets[channel]})[channel]

    kit_file = lane_kit(folder)
    first_edge = lane_clock(folder, setup, codes, kit_file, channel)
    compare_start = first_edge + settle
    stop = compare_start + bits * UI + TAIL
    table = lane_run(folder, setup, codes, kit_file, first_edge, stop, channel)
    short_figures(folder, setup, table, first_edge, compare_start, bits, channel, driver, presets[channel], eye_png)
    return 0


def same_word_grid(table, first_edge, vdd):
    """A run on another route keeps the clock-only run's ck2g: some rising
    edge of its ck2g lies within EDGE_MATCH of first_edge, or it raises."""
    edges = timing.crossings(table["time"], table["v(ck2g)"], vdd / 2, True)
    if edges.size == 0 or np.min(np.abs(edges - first_edge)) > EDGE_MATCH:
        nearest = "none" if edges.size == 0 else f"{np.min(np.abs(edges - first_edge)) * 1e12:.2f} ps away"
        raise spice.SimulationError(f"the short route's ck2g has no rising edge within {EDGE_MATCH * 1e12:g} ps "
                                    f"of the clock-only run's first edge ({nearest})")


def short_figures(folder, setup, table, first_edge, compare_start, bits, channel, driver, preset, eye_png):
    """Errors, bits and eye of a route's far end, and the model on the same bits."""
    window = SHORT_WINDOW if channel == "short" else LONG_WINDOW
    progress(f"{channel} route measurements")
    grid, far, compare_start, sent, errors, compared, height = far_end_bits(table, compare_start, bits, window)
    report(f"errors_{channel}", errors)
    report(f"bits_{channel}", compared)
    report(f"eye_mv_{channel}", height * 1e3, 4)
    title = f"{channel.capitalize()} channel, far end, {setup.corner} (transistors)"
    if eye_png:
        from zardo import eye_plot
        eye_plot.plot_eye(eye_png, grid, far, UI, compare_start, compare_start + bits * UI, title, window, sent)

    model_height = link.eye_height(driver, channel, preset, sent, window)
    report(f"model_eye_mv_{channel}_lane", model_height * 1e3, 4)
    report(f"model_eye_error_pct_{channel}", 100 * abs(model_height - height) / height, 4)

    # Settling, in design runs of more than 254 bits only
    if bits > 2 * prbs.prbs7_period():
        difference = period_difference(grid, far, compare_start, bits)
        np.savetxt(folder / "settling.txt", np.column_stack([
            (compare_start - first_edge + UI * np.arange(difference.size)) * 1e9, difference * 1e3]),
            header="ns_after_first_ck2g_edge rms_mv_against_two_periods_later", fmt="%.6g")
        plot_settling(folder / "settling.png", difference, compare_start - first_edge, title)
        for first in range(0, difference.size, 16):
            report(f"settle_rms_mv_ui{first}", np.sqrt(np.mean(difference[first:first + 16] ** 2)) * 1e3, 4)


def period_difference(grid, far, compare_start, bits):
    """RMS difference of each UI from the same bit two PRBS7 periods later,
    over the UI's samples on the grid. A period is 127 UI, an odd count, so
    only two periods later does the bit come on the same half-rate clock
    phase: one period later the clock's duty error shows."""
    later = 2 * prbs.prbs7_period()
    if bits <= later:
        raise ValueError(f"{bits} bits hold no bit two PRBS7 periods after another")
    samples = int(round(UI / GRID))
    first = int(round((compare_start - grid[0]) / GRID))
    if first < 0 or first + bits * samples > far.size:
        raise ValueError("the compared bits run outside the waveform")
    uis = far[first:first + bits * samples].reshape(bits, samples)
    return np.sqrt(np.mean((uis[:-later] - uis[later:]) ** 2, axis=1))


def plot_settling(path, difference, offset, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 3.5), dpi=100)
    axes = figure.add_subplot()
    axes.semilogy((offset + UI * np.arange(difference.size)) * 1e9, np.maximum(difference, 1e-5) * 1e3, ".-",
                  markersize=3, linewidth=0.6)
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("UI start after the first ck2g edge (ns)")
    axes.set_ylabel("rms difference from two periods later (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def interface_rows(table, first_edge, stop, vdd, codes):
    """Section-5 interface margins, tap crossing times and the main tap's
    edge. Returns the skew in seconds of the taps whose code is not zero."""
    t = table["time"]
    window = (t > first_edge + WORD) & (t < stop - TAIL)
    tw = t[window]

    def edges_of(name):
        return timing.all_crossings(tw, table[name][window], vdd / 2)

    data_edges = np.sort(np.concatenate([edges_of(f"v(d{index})") for index in range(8)]))
    first_sample = timing.crossings(tw, table["v(xtx.ck2b)"][window], vdd / 2, True)
    setup_ps, hold_ps = timing.window_margins(data_edges, first_sample)
    report("rtl_tree_setup_ps", setup_ps * 1e12, 4)
    report("rtl_tree_hold_ps", hold_ps * 1e12, 4)

    # The latches run on ck8l, delayed behind the muxes' ck8
    tree_edges = np.sort(np.concatenate([edges_of("v(xtx.even)"), edges_of("v(xtx.odd)")]))
    clock8 = table["v(xtx.ck8p)"][window] - table["v(xtx.ck8n)"][window]
    rising8, falling8 = timing.crossings(tw, clock8, 0.0, True), timing.crossings(tw, clock8, 0.0, False)
    latch_clock = table["v(xtx.ck8lp)"][window] - table["v(xtx.ck8ln)"][window]
    setup_ps, hold_ps = timing.window_margins(tree_edges, timing.crossings(tw, latch_clock, 0.0, True))
    report("tree_latch_setup_ps", setup_ps * 1e12, 4)
    report("tree_latch_hold_ps", hold_ps * 1e12, 4)

    def differential(name):
        return table[f"v(xtx.{name}p)"][window] - table[f"v(xtx.{name}n)"][window]

    setups, holds = [], []
    for name, held in (("la", "high"), ("lc", "low"), ("ld", "high"), ("le", "low"), ("lf", "high"), ("lg", "low")):
        data = timing.all_crossings(tw, differential(name), 0.0)
        opens, closes = (rising8, falling8) if held == "high" else (falling8, rising8)
        setup_value, hold_value = timing.phase_margins(data, opens, closes)
        setups.append(setup_value)
        holds.append(hold_value)
    report("latch_mux_setup_ps", min(setups) * 1e12, 4)
    report("latch_mux_hold_ps", min(holds) * 1e12, 4)

    clock_edges = np.sort(np.concatenate([rising8, falling8]))
    # A tap at code zero is switched off and its pre-driver holds both sides at vdd
    delays = {}
    for tap in ("pre", "main", "post"):
        if codes[tap] == 0:
            progress(f"the {tap} tap is at code 0 and off, so it has no crossing and no part in the skew")
            continue
        delays[tap] = timing.delay_after(timing.all_crossings(tw, differential(tap), 0.0), clock_edges)
        report(f"{tap}_cross_ps", delays[tap] * 1e12, 4)
    skew = max(delays.values()) - min(delays.values())
    report("tap_skew_ps", skew * 1e12, 4)
    main_swing = np.percentile(np.abs(differential("main")), 90) * 2
    report("main_edge_ps", timing.rise_time(tw, differential("main"), main_swing, UI) * 1e12, 4)
    return skew


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("blocks", "review", "select", "lane", "short"))
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--eye-png", help="lane and short: write the far-end eye here")
    parser.add_argument("--bits", type=int, default=SHORT_BITS, help="short, design runs: bits compared")
    parser.add_argument("--settle-ns", type=float, default=SHORT_SETTLE * 1e9,
                        help="short, design runs: first ck2g edge to the first compared bit")
    parser.add_argument("--channel", choices=("short", "long"), default="short",
                        help="short, design runs: the channel and its preset")
    parser.add_argument("--max-step", type=float, metavar="SECONDS",
                        help="lane, design runs: every lane transient at this maximum step, with no retry")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="design runs: cross the corner with another vdd, temp, rscale, cscale or wire")
    args = parser.parse_args(argv)

    overrides = {}
    for item in args.at:
        name, _, value = item.partition("=")
        overrides[name.strip()] = float(value)
    if overrides and not args.corner:
        raise ValueError("--at serves design runs outside signoff, with --corner")
    if args.max_step is not None and (args.bench != "lane" or not args.corner or not args.max_step > 0):
        raise ValueError("--max-step serves design runs of the lane outside signoff, with --corner")
    setup = spice.Setup(args.corner, overrides=overrides)
    if setup.under_signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(args.out or ROOT / "build" / "runs" / args.bench / setup.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.bench == "blocks":
        return blocks(folder, setup)
    if args.bench == "review":
        return review(folder, setup)
    if args.bench == "select":
        return select(folder, setup)
    if args.bench == "short":
        return short(folder, setup, args.eye_png, args.bits, args.settle_ns * 1e-9, args.channel)
    return lane(folder, setup, args.eye_png, args.max_step)


if __name__ == "__main__":
    started = time.time()
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as failure:
        print(f"{Path(sys.argv[0]).name} failed: {failure!r}", file=sys.stderr)
        sys.exit(1)
    finally:
        runtime.report(started)
