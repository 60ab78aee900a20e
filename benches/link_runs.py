#!/usr/bin/env python3
# ==============================================================================
# link_runs.py : driver block runs and the link model at a corner
# ==============================================================================
"""Block runs that give the link model its driver, and the model's figures.

    build/venv/bin/python benches/link_runs.py --corner tt_0v700_25c --out build/runs/link/tt --train

The termination and swing codes come from the lane's successive-approximation
search on the transistor replica unless --term and --swing are given. Every
figure printed as `name = number` comes from the model, except the driver's
own parameters, which come from the schematic's block run.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from zardo import link, measure, prbs, timing  # noqa: E402
from zardo_sim import ladder, spice  # noqa: E402

DECK         = ROOT / "benches" / "decks" / "link_driver.sp"
LANE_BITS    = 254                 # the lane's compared bits, two PRBS7 periods
LANE_TAIL    = 0.2e-9              # the lane's run past its last compared bit
WINDOWS      = {"short": 0.65, "long": 0.45}
LONG_PRESET  = link.Preset(34, 14, 0)

# Settled levels of the tap current around the deck's rise (near 500 ps) and
# fall (near 1125 ps)
LOW_WINDOW   = (300e-12, 480e-12)
HIGH_WINDOW  = (700e-12, 1100e-12)


# ------------------------------------------------------------------------------
# Driver from the block run
# ------------------------------------------------------------------------------

def tap_edge(t, current, low_window, high_window):
    """(20-80% time, swing) of a tap current that rises once and falls once,
    the mean of both edges, from its settled levels in the two windows."""
    t, current = measure.checked_waveform(t, current, "tap current")
    levels = []
    for first, last in (low_window, high_window):
        inside = (t >= first) & (t <= last)
        if inside.sum() < 2:
            raise ValueError(f"no samples from {first:.4g} s to {last:.4g} s")
        levels.append(float(np.median(current[inside])))
    low, high = levels
    swing = high - low
    if not swing > 0:
        raise ValueError(f"tap current does not rise: {low:.4g} A before, {high:.4g} A after")
    centred = current - (high + low) / 2
    after = t >= low_window[0]
    rise = timing.rise_time(t[after], centred[after], swing, link.UI)
    fall = timing.rise_time(t[after], -centred[after], swing, link.UI)
    return (rise + fall) / 2, swing


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _value(text, parameter):
    match = re.search(rf"\b{parameter}=([0-9.]+)([fpnumk]?)(?=\s|$)", text, re.I)
    return None if match is None else float(match[1]) * SUFFIXES.get(match[2].lower(), 1.0)


def top_settings(top, cells=ROOT / "circuits"):
    """The main mux's pre-driver current and the clock buffer's tail as the
    lane's top sets them (or the cell's default), so that the deck drives
    the stage as the lane does."""
    found = {}
    for name, instance, cell, parameter in (("main_ipd", "xmuxmain", "zardo_mux_cml", "ipd"),
                                            ("clock_itail", "xclkbuf", "zardo_clkbuf", "itail")):
        line = re.search(rf"^{instance}\b[^\n]*", top, re.M | re.I)
        if not line:
            raise ValueError(f"the top has no {instance}")
        value = _value(line[0], parameter)
        if value is None:
            header = re.search(rf"^\.subckt\s+{cell}\b[^\n]*", (Path(cells) / f"{cell}.sp").read_text(), re.M | re.I)
            value = _value(header[0], parameter) if header else None
        if value is None:
            raise ValueError(f"no {parameter} for {instance} in the top or in {cell}")
        found[name] = value
    return found


def driver_parameters(folder, setup, term, swing):
    """Driver parameters at the corner (unit current, r_side, c_tx, edge) and
    the deck's own figures, from one run of link_driver.sp."""
    folder = Path(folder).resolve()
    params = spice.code_params("term", term, 6) | spice.code_params("swing", swing, 7)
    params |= top_settings((ROOT / "circuits" / "zardo_tx.sp").read_text())
    text = spice.run(DECK.read_text(), folder, "link_driver", setup,
                     includes=["channels/zardo_channel_long.sp"], params=params)
    figures = spice.values(text)
    table = spice.read_table(folder / "edge.txt")
    edge, current_swing = tap_edge(table["time"], table["itap"], LOW_WINDOW, HIGH_WINDOW)
    pad_edge, _ = tap_edge(table["time"], table["vpad"], LOW_WINDOW, HIGH_WINDOW)

    cscale = setup.params.get("cscale", 1.0)
    driver = link.Driver.from_runs(figures, edge, cscale, setup.corner, "long")
    omega = 2 * math.pi * figures["ac_f_high"]
    details = {
        "tap_current_ma": current_swing / 2 * 1e3,
        "pad_edge_ps": pad_edge * 1e12,
        "r_high_side_ohm": 1 / figures["ac_yp_re_low"],
        "r_low_side_ohm": 1 / figures["ac_yn_re_low"],
        "c_tx_high_side_ff": figures["ac_yp_im_high"] / omega * 1e15,
        "c_tx_low_side_ff": figures["ac_yn_im_high"] / omega * 1e15,
        "far_end_step_mv": ((figures["dc1_rxp"] - figures["dc1_rxn"]) - (figures["dc0_rxp"] - figures["dc0_rxn"])) * 1e3,
    }
    return driver, details


def calibrated_codes(folder, setup):
    """The codes that the logic finds on the plant fitted at the corner, as the blocks and lane benches find them."""
    import tx
    _, _, codes, _ = tx.calibrate_on_model(Path(folder).resolve(), setup)
    return codes["term"], codes["swing"]


# ------------------------------------------------------------------------------
# The lane's far-end eye, measured on the model's grid
# ------------------------------------------------------------------------------

def lane_eye(path, window_ui, step=link.STEP):
    """Eye of a lane waveform file (v(rxp), v(rxn)) over its last compared bits,
    found as the lane finds them: best phase, slicer, aligner, then the eye
    with the sent bits."""
    t, p = spice.read_waveform(path, "v(rxp)")
    _, n = spice.read_waveform(path, "v(rxn)")
    start = t[-1] - LANE_TAIL - LANE_BITS * link.UI
    grid, far = measure.resample(t, p - n, step)
    start = grid[0] + round((start - grid[0]) / step) * step
    stop = start + LANE_BITS * link.UI
    phase = measure.best_phase(grid, far, link.UI, start, stop, window_ui)
    received = measure.slice_bits(grid, far, link.UI, start + phase, LANE_BITS)
    periodic = prbs.prbs7(LANE_BITS + prbs.prbs7_period())
    offset, errors, _ = measure.align(received, periodic, prbs.prbs7_period())
    sent = periodic[offset:offset + LANE_BITS]
    return measure.eye(grid, far, link.UI, start, stop, window_ui, sent), errors


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def preset_argument(text):
    try:
        return link.Preset.of(tuple(int(part) for part in text.split(",")))
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_0v700_25c", choices=sorted(spice.corners()))
    parser.add_argument("--out", help="run folder (default build/runs/link/CORNER)")
    parser.add_argument("--term", type=int, help="termination code (default: calibrate)")
    parser.add_argument("--swing", type=int, help="swing code (default: calibrate)")
    parser.add_argument("--short-preset", type=preset_argument, help="main,post,pre (default: train here)")
    parser.add_argument("--long-preset", type=preset_argument, default=LONG_PRESET, help="main,post,pre")
    parser.add_argument("--train", action="store_true", help="train both channels and plot the searches")
    parser.add_argument("--plots", default="doc/plots", help="folder of the training plots")
    parser.add_argument("--lane-dat", help="a lane waveform file to compare with the long eye")
    parser.add_argument("--ladder-check", action="store_true", help="check each ladder's pulse against the S21 FFT")
    args = parser.parse_args(argv)

    setup = spice.Setup(args.corner)
    folder = Path(args.out or ROOT / "build" / "runs" / "link" / setup.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Codes
    if args.term is None or args.swing is None:
        print("note: codes from the logic's bring-up on the plant fitted to the transistor replica")
        term, swing = calibrated_codes(folder / "calibration", setup)
    else:
        term, swing = args.term, args.swing
    report("term_code", term)
    report("swing_code", swing)

    # Driver from the schematic
    driver, details = driver_parameters(folder / "driver", setup, term, swing)
    print("note: driver parameters from the schematic (benches/decks/link_driver.sp)")
    report("unit_current_ua", driver.unit_current_a * 1e6)
    report("r_side_ohm", driver.r_side_ohm)
    report("c_tx_ff", driver.c_tx_f * 1e15)
    report("edge_ps", driver.edge_s * 1e12)
    report("side_unit_ratio", driver.side_unit_ratio)
    for name, value in details.items():
        report(name, value)

    # Training at this corner's driver
    presets = {"short": args.short_preset, "long": args.long_preset}
    if args.train:
        plots = Path(args.plots)
        plots.mkdir(parents=True, exist_ok=True)
        for name, window in WINDOWS.items():
            best, trace = link.train(driver, name, window)
            link.plot_training(plots / f"training_{name}.png", trace,
                               f"{name} channel, {window} UI, {setup.corner} (model)")
            print(f"trained_{name}: {best} ({len(trace) - 1} steps)")
            report(f"trained_{name}_eye_mv", trace[-1].eye_v * 1e3, 4)
            if name == "short" or presets[name] is None:
                presets[name] = best
        print(f"note: training plots in {plots}")
    if presets["short"] is None:
        presets["short"], _ = link.train(driver, "short", WINDOWS["short"])

    # Model figures
    print(f"note: model figures below, RJ {link.RJ_RMS * 1e12:.2g} ps rms and noise "
          f"{link.NOISE_RMS * 1e3:.2g} mV rms at the far end in the error-rate estimates")
    bits = prbs.prbs7(LANE_BITS)
    for name, window in WINDOWS.items():
        preset = presets[name]
        print(f"preset_{name}: {preset}")
        report(f"eye_mv_{name}_model", link.eye_height(driver, name, preset, bits, window) * 1e3, 4)
        rate, _ = link.error_rate(driver, name, preset, bits)
        report(f"log10_error_rate_estimate_{name}", rate, 4)
    report("short_bound_mv", link.short_bound(driver) * 1e3, 4)

    # Ladders against the model's S21
    if args.ladder_check:
        for name in WINDOWS:
            peak, rms = ladder.check(name, folder / f"ladder_{name}")
            report(f"ladder_pulse_peak_error_pct_{name}", peak * 100, 3)
            report(f"ladder_pulse_rms_error_pct_{name}", rms * 100, 3)

    # Against the lane
    if args.lane_dat:
        lane, errors = lane_eye(args.lane_dat, WINDOWS["long"])
        model = link.eye_height(driver, "long", presets["long"], bits, WINDOWS["long"])
        print("note: lane eye re-measured on the model's grid (UI/40), transistors")
        report("lane_eye_mv_long", lane.height * 1e3, 4)
        report("lane_errors_long", errors)
        report("model_to_lane_pct", (model / lane.height - 1) * 100, 3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"link runs failed: {failure}", file=sys.stderr)
        sys.exit(1)
