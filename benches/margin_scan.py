#!/usr/bin/env python3
# ==============================================================================
# margin_scan.py : long-channel bathtub by corner, model and lane
# ==============================================================================
"""Bathtub of the long channel at each corner from the link model, with the
transistor lane's eye at the same phases, from a finished signoff run.

    build/venv/bin/python benches/margin_scan.py --run build/signoff/zardo --png doc/plots/bathtub_long.png

Nothing is simulated again. Each corner's lane folder holds the far-end
waveform, the logic's codes and presets and the driver block run, and the
lane's own figures in command.log, which the rebuilt frame must reproduce.
"""

import argparse
import io
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "tb")]

from zardo import link, measure, prbs  # noqa: E402
from zardo_sim import spice  # noqa: E402

import lane_timing  # noqa: E402
import link_runs    # noqa: E402

CORNERS  = ("tt_0v700_25c", "ss_0v665_100c", "ff_0v735_0c")
COLOURS  = {"tt_0v700_25c": "tab:blue", "ss_0v665_100c": "tab:red", "ff_0v735_0c": "tab:green"}
WINDOW   = 0.45                    # the lane's long-channel eye window, UI
FLOOR    = -16.0                   # lowest log10 error rate drawn
DEEP     = -12.0                   # bathtub level of the widths reported
MAX_PNG  = 150_000                 # bytes

# Figures read back from command.log. The model's driver is printed before
# the lane runs, and main_edge_ps last, so a log without it comes from a lane
# that did not finish.
MODEL_FIGURES = ("term_code", "swing_code", "model_c_tx_ff_long", "model_edge_ps_long", "model_unit_current_ua_long")
LANE_FIGURES  = MODEL_FIGURES + ("div_first_edge_ns", "errors_long", "bits_long", "eye_mv_long",
                                 "model_eye_mv_long", "main_edge_ps")

# The lane's own terms of the jitter and noise budget, printed at its end
BUDGET_FIGURES = ("tap_skew_ps", "noise_far_mv_long")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def lane_folder(run, corner):
    folder = Path(run) / "spec" / "lane" / corner
    if not (folder / "command.log").is_file():
        raise ValueError(f"no lane run at {corner} in {run} ({folder / 'command.log'} is missing)")
    return folder


def lane_figures(folder, needed=LANE_FIGURES):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    figures = spice.values(log.read_text())
    missing = [name for name in needed if name not in figures]
    if missing:
        what = "the lane did not finish" if needed is LANE_FIGURES else "the lane stopped before the model's driver"
        raise ValueError(f"{log} lacks {', '.join(missing)}: {what}")
    return figures


def header_parameters(folder):
    text = (Path(folder) / "header.spice").read_text()
    found = {match[1].lower(): float(match[2]) for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([-+.\deE]+)", text, re.M)}
    missing = {"vdd", "cscale", "wire"} - set(found)
    if missing:
        raise ValueError(f"{folder / 'header.spice'} sets no {sorted(missing)}")
    return found


def logic_figures(folder):
    path = Path(folder) / "logic" / "figures" / "bringup.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return json.loads(path.read_text())


def same(value, printed, digits):
    """True when value prints as the figure the bench printed with `digits` digits."""
    return float(f"{value:.{digits}g}") == printed


def commit_of(run):
    found = subprocess.run(["git", "-C", str(run), "log", "-1", "--format=%h"], capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise ValueError(f"{run} is not inside a git repository: {found.stderr.strip()}")
    dirty = subprocess.run(["git", "-C", str(run), "diff", "--quiet", "HEAD", "--"]).returncode != 0
    return found.stdout.strip() + (" with local changes" if dirty else "")


# ------------------------------------------------------------------------------
# Model driver from the saved block run
# ------------------------------------------------------------------------------

def lane_budget(figures, corner):
    """The stated budget with the lane's tap skew and far-end noise at the corner."""
    missing = [name for name in BUDGET_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{corner}: command.log lacks {', '.join(missing)}, which the budget takes from the lane")
    return link.stated_budget(figures["tap_skew_ps"] * 1e-12, figures["noise_far_mv_long"] * 1e-3)


def saved_driver(folder, corner, cscale, figures, preset):
    """The driver that link_runs.driver_parameters made in the lane, read back
    from its run folder, checked against the lane's printed figures."""
    driver, _ = link_runs.saved_driver(Path(folder) / "link" / "long", cscale, corner, "long", preset)
    for name, value in (("model_c_tx_ff_long", driver.c_tx_f * 1e15), ("model_edge_ps_long", driver.edge_s * 1e12),
                        ("model_unit_current_ua_long", driver.unit_current_a * 1e6)):
        if not same(value, figures[name], 4):
            raise ValueError(f"{corner}: {name} reads back as {value:.6g}, the lane printed {figures[name]:.6g}")
    return driver


# ------------------------------------------------------------------------------
# Lane frame, as the lane bench measured it
# ------------------------------------------------------------------------------

def lane_frame(folder, figures, corner):
    """(grid, far, compare_start, sent): the far end on the lane's grid, the
    first compared UI and the bits sent there, checked against the lane's
    printed eye and error count."""
    table = spice.read_table(Path(folder) / "lane.dat")
    grid, far = measure.resample(table["time"], table["v(rxp)"] - table["v(rxn)"], lane_timing.GRID)
    first_edge = lane_timing.RESET_AT + figures["div_first_edge_ns"] * 1e-9
    compare_start = first_edge + lane_timing.PIPELINE
    compare_start = grid[0] + round((compare_start - grid[0]) / lane_timing.GRID) * lane_timing.GRID
    compare_stop = compare_start + lane_timing.BITS * lane_timing.UI

    phase = measure.best_phase(grid, far, lane_timing.UI, compare_start, compare_stop, WINDOW)
    received = measure.slice_bits(grid, far, lane_timing.UI, compare_start + phase, lane_timing.BITS)
    periodic = prbs.prbs7(lane_timing.BITS + prbs.prbs7_period())
    offset, errors, compared = measure.align(received, periodic, prbs.prbs7_period())
    sent = periodic[offset:offset + lane_timing.BITS]
    height, _ = measure.eye_height(grid, far, lane_timing.UI, compare_start, compare_stop, WINDOW, sent)
    if errors != figures["errors_long"] or compared != figures["bits_long"] or not same(height * 1e3, figures["eye_mv_long"], 4):
        raise ValueError(f"{corner}: the rebuilt lane frame gives {errors} errors in {compared} bits and a "
                         f"{height * 1e3:.4g} mV eye, the lane printed {figures['errors_long']:g}, "
                         f"{figures['bits_long']:g} and {figures['eye_mv_long']:g} mV")
    return grid, far, compare_start, sent


def plot_lane_eye(path, run, corner, commit):
    """The far-end eye of a corner's lane, from its waveform, as the lane measured it."""
    from zardo import eye_plot
    folder = lane_folder(run, corner)
    grid, far, compare_start, sent = lane_frame(folder, lane_figures(folder), corner)
    title = f"Long channel, far end, {corner}, schematic lane\nwhole signoff run of {commit}, {sent.size} bits"
    return eye_plot.plot_eye(path, grid, far, lane_timing.UI, compare_start, compare_start + sent.size * lane_timing.UI,
                             title, WINDOW, sent)


def delay_to_model(grid, far, compare_start, model_t, model_v, bits):
    """The lane's delay behind the model's frame, on the lane's grid within
    one UI either way, by the largest correlation of the two waveforms over
    the compared bits."""
    step = model_t[1] - model_t[0]
    ratio = int(round(step / lane_timing.GRID))
    body = (model_t >= -step / 2) & (model_t < bits.size * lane_timing.UI - step / 2)
    model = model_v[body] - model_v[body].mean()
    first = int(round((compare_start - grid[0]) / lane_timing.GRID))
    span = int(round(lane_timing.UI / lane_timing.GRID))
    best, best_shift = -np.inf, 0
    for shift in range(-span, span + 1):
        lane = far[first + shift:first + shift + ratio * model.size:ratio]
        if lane.size != model.size:
            raise ValueError("the lane waveform ends before the compared bits and one UI after them")
        lane = lane - lane.mean()
        score = np.dot(lane, model) / math.sqrt(np.dot(lane, lane) * np.dot(model, model))
        if score > best:
            best, best_shift = score, shift
    return best_shift * lane_timing.GRID, best


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def scan_corner(run, corner, first_ui=None, with_lane=True):
    """The corner's bathtub and eye openings, model and lane, across one UI
    from first_ui UI of the model's frame. None puts the model's 0.45 UI eye
    at the middle of the UI. Without the lane the model takes two PRBS7
    periods from the start: the lane's bits are a turn of them, and the
    model's waveform repeats over them, so its eye and bathtub are the same."""
    folder = lane_folder(run, corner)
    figures = lane_figures(folder, LANE_FIGURES if with_lane else MODEL_FIGURES)
    header = header_parameters(folder)
    found = logic_figures(folder)
    preset = link.Preset.of(found["long_preset"])
    if found["term_code"] != figures["term_code"] or found["swing_code"] != figures["swing_code"]:
        raise ValueError(f"{corner}: the bring-up figures and command.log disagree on the codes")
    driver = saved_driver(folder, corner, header["cscale"], figures, preset)
    if with_lane:
        grid, far, compare_start, sent = lane_frame(folder, figures, corner)
    else:
        sent = prbs.prbs7(lane_timing.BITS)

    # Model on the same bits and preset
    model_eye = link.eye(driver, "long", preset, sent, WINDOW)
    if with_lane and not same(model_eye.height * 1e3, figures["model_eye_mv_long"], 4):
        raise ValueError(f"{corner}: the model's eye is {model_eye.height * 1e3:.4g} mV here, "
                         f"the lane printed {figures['model_eye_mv_long']:g} mV")
    samples = round(link.UI / link.STEP)
    if first_ui is None:
        first_ui = round((model_eye.phase / link.UI - 0.5) * samples) / samples
    budget = lane_budget(figures, corner)
    phase, log10_rate = link.bathtub(driver, "long", preset, sent, budget, first_ui=first_ui)
    _, model_opening = link.eye_openings(driver, "long", preset, sent, first_ui)

    result = {"corner": corner, "wire": header["wire"], "preset": preset, "phase": phase, "first_ui": first_ui,
              "log10_rate": log10_rate, "model_opening": model_opening, "bits": sent.size, "figures": figures,
              "model_eye_mv": model_eye.height * 1e3, "lane_opening": None, "lane_edges": None, "budget": budget}
    result["model_edges"] = eye_edges(phase, model_opening, 0.0, corner, "model eye")
    result["rate_edges"] = eye_edges(phase, -log10_rate, math.log10(sent.size), corner, "bathtub")
    result["deep_edges"] = eye_edges(phase, -log10_rate, -DEEP, corner, "bathtub")

    # Lane on the model's phases, its delay matched to the model's frame
    if with_lane:
        model_t, model_v = link.eye_frame(driver, "long", preset, sent)
        delay, correlation = delay_to_model(grid, far, compare_start, model_t, model_v, sent)
        opening = measure.eye_openings(grid, far, lane_timing.UI, compare_start + delay + phase[0], sent,
                                       phase - phase[0])
        result.update(lane_opening=opening, delay=delay, correlation=correlation,
                      lane_edges=eye_edges(phase, opening, 0.0, corner, "lane eye"))
    return result


def eye_edges(phase, values, level, corner, what):
    """open_edges() of a curve that must be closed at both ends of the frame,
    or None when it never opens above level."""
    if values[0] > level or values[-1] > level:
        raise ValueError(f"{corner}: the {what} is open at an end of the frame from {phase[0] / link.UI:.3f} UI, "
                         f"so its edges are not whole in it")
    if values.max() <= level:
        return None
    return measure.open_edges(phase, values, level, link.UI)


def width_ps(edges):
    return 0.0 if edges is None else (edges[1] - edges[0]) * 1e12


def report(name, value, digits=4):
    print(f"{name} = {float(value):.{digits}g}", flush=True)


def print_figures(result):
    corner = result["corner"]
    lane = result["lane_opening"] is not None
    print(f"note: {corner}, long preset {result['preset']}" + (
        f", lane delay matched to the model with correlation {result['correlation']:.4f}" if lane
        else ", model only: the lane did not finish"))
    report(f"model_eye_width_ps_{corner}", width_ps(result["model_edges"]))
    report(f"model_eye_height_mv_{corner}", result["model_opening"].max() * 1e3)
    report(f"model_width_at_one_in_{result['bits']}_ps_{corner}", width_ps(result["rate_edges"]))
    report(f"model_width_at_1e{DEEP:g}_ps_{corner}", width_ps(result["deep_edges"]))
    report(f"model_log10_error_rate_{corner}", result["log10_rate"].min())
    report(f"model_eye_mv_long_{corner}", result["model_eye_mv"])
    if lane:
        report(f"lane_eye_width_ps_{corner}", width_ps(result["lane_edges"]))
        report(f"lane_eye_height_mv_{corner}", result["lane_opening"].max() * 1e3)
        report(f"lane_eye_mv_long_{corner}", result["figures"]["eye_mv_long"])
    for name, edges in (("model", result["model_edges"]), ("lane", result["lane_edges"])):
        if edges is not None:
            report(f"{name}_eye_left_ui_{corner}", edges[0] / link.UI)
            report(f"{name}_eye_right_ui_{corner}", edges[1] / link.UI)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, results, commit):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D
    from PIL import Image

    figure = Figure(figsize=(7, 6), dpi=100)
    upper, lower = figure.subplots(2, 1, sharex=True)
    bits = results[0]["bits"]
    level = -math.log10(bits)
    for result in results:
        colour = COLOURS[result["corner"]]
        phase = result["phase"] / link.UI
        upper.plot(phase, np.maximum(result["log10_rate"], FLOOR), color=colour, linewidth=1.2)
        lower.plot(phase, result["model_opening"] * 1e3, color=colour, linewidth=1.2)
        if result["lane_opening"] is not None:
            lower.plot(phase, result["lane_opening"] * 1e3, "o", color=colour, markersize=2.5)
        if result["lane_edges"] is not None:
            upper.plot(np.array(result["lane_edges"]) / link.UI, [level, level], "o", color=colour, markersize=7,
                       markerfacecolor="none", markeredgewidth=1.5)

    lane = results[0]["lane_opening"] is not None
    upper.axhline(level, color="grey", linestyle=":", linewidth=1)
    upper.set_ylim(FLOOR - 0.5, 0.5)
    upper.set_ylabel(f"log10 error rate, estimate\n(drawn down to {FLOOR:g})")
    upper.grid(alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[result["corner"]], linewidth=1.2) for result in results]
    labels = [f"{result['corner']} model" for result in results]
    if lane:
        handles.append(Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none"))
        labels.append(f"lane eye closes (one error in {bits} bits)")
    upper.legend(handles, labels, fontsize=7, loc="center")
    if lane:
        title = (f"Long channel bathtub by corner: link model (lines) and schematic lane at wire "
                 f"{results[0]['wire']:g} (markers)\nwhole signoff run of {commit}, the lane compares {bits} bits")
    else:
        title = (f"Long channel bathtub by corner: link model only, driver from the schematic at wire "
                 f"{results[0]['wire']:g}\nwhole signoff run of {commit}, whose lanes did not finish")
    upper.set_title(title, fontsize=9)

    lower.axhline(0, color="black", linewidth=0.6)
    if lane:
        lower.legend([Line2D([], [], color="black", linewidth=1.2),
                      Line2D([], [], color="black", marker="o", markersize=2.5, linestyle="none")],
                     ["model", "lane (transistors)"], fontsize=7, loc="lower center")
    lower.set_xlim(results[0]["phase"][0] / link.UI, results[0]["phase"][-1] / link.UI)
    lower.set_xlabel("sampling phase (UI), the model's cursor at 0.5 UI")
    lower.set_ylabel("eye height at the phase (mV)")
    lower.grid(alpha=0.3)
    budget = results[0]["budget"]
    caption = (f"Model error rates take the stated budget: RJ {budget.rj_rms * 1e12:.2f} ps rms, a "
               f"{budget.duty_edge * 1e12:.2f} ps duty edge, the lane's tap skew and far-end noise,\nand "
               f"{link.NOISE_RECEIVER * 1e3:.0f} mV rms at the receiver. Eye heights hold no noise or jitter.\n")
    caption += ("The lane's delay is matched to the model's by waveform correlation. Same PRBS7 bits and long "
                "preset in both." if lane else f"Two PRBS7 periods ({bits} bits) with the long preset that the "
                "logic found at each corner.")
    figure.text(0.01, 0.008, caption, fontsize=6.5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, format="PNG", optimize=True)
    size = Path(path).stat().st_size
    if size > MAX_PNG:
        raise ValueError(f"{path} holds {size} bytes, above {MAX_PNG}")
    return size


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Long-channel bathtub by corner, model and lane.")
    parser.add_argument("--run", default="build/signoff/zardo", help="a finished signoff run folder")
    parser.add_argument("--png", default="doc/plots/bathtub_long.png")
    parser.add_argument("--commit", help="the run's commit, for a run folder copied out of its repository")
    parser.add_argument("--eyes", metavar="FOLDER", help="also draw each corner's far-end lane eye there")
    parser.add_argument("--model-only", action="store_true",
                        help="draw the model alone, for a run whose lanes did not finish (never to doc/plots)")
    args = parser.parse_args(argv)
    if args.model_only and Path(args.png).resolve().parent == (ROOT / "doc" / "plots").resolve():
        parser.error("a model-only plot is not the committed one: give --png outside doc/plots")

    run = Path(args.run).resolve()
    commit = args.commit or commit_of(run)
    with_lane = not args.model_only
    results = [scan_corner(run, CORNERS[0], with_lane=with_lane)]
    results += [scan_corner(run, corner, results[0]["first_ui"], with_lane) for corner in CORNERS[1:]]
    for result in results:
        print_figures(result)
    size = plot(args.png, results, commit)
    print(f"note: wrote {args.png} ({size} bytes) from {run}, commit {commit}")
    if args.eyes:
        for corner in CORNERS:
            path = Path(args.eyes) / f"eye_long_{corner}.png"
            measured = plot_lane_eye(path, run, corner, commit)
            print(f"note: wrote {path} ({measured.height * 1e3:.1f} mV by {WINDOW:g} UI) from {run}, commit {commit}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as failure:
        print(f"margin scan failed: {failure}", file=sys.stderr)
        sys.exit(1)
