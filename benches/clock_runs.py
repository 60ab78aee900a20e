# ==============================================================================
# clock_runs.py : clock-chain and mux block runs for the blocks bench
# ==============================================================================
"""Block runs of the clock chain and of the muxes with their pre-drivers.

Each function runs its decks from benches/decks/ in its own subfolder of the
folder given and returns its figures by name. A failed run or a figure that
cannot be measured raises spice.SimulationError.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from zardo import measure, timing  # noqa: E402
from zardo.codes import WIDTHS  # noqa: E402
from zardo_sim import spice  # noqa: E402

DECKS = ROOT / "benches" / "decks"
UI = 62.5e-12
CLOCK_DUTY = {"tt": 0.50, "ss": 0.49, "ff": 0.51}
SWING_CODES = (0, 127)
CHAIN_PERIODS = 2                     # whole ck2g periods measured
CHAIN_SETTLE = 0.45e-9                # after rst_n rises, before the first measured edge
BIAS_NODES = ("enb", "ra", "nref", "pref", "ta", "tb", "legf", "leg6", "leg5", "leg4", "leg3", "leg2", "leg1",
              "leg0", "zdrv", "kick", "pc", "vbncore", "vbndrv")

# Serial slots of the mux deck's pattern that end its two long runs. The
# levels are read over the last two slots of each run, once settled.
RUN_ENDS = (16, 24)
SETTLE = 25e-12
PEAK_FROM = 0.25e-9                   # peaks are read after the first clock edges


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _waveform(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("a waveform needs matching one-dimensional time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a waveform must hold finite numbers")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    return t, v


def duty_and_frequency(t, v, level, start, periods):
    """(duty in %, frequency in GHz) of v over its first `periods` whole
    periods from the first rising crossing of level after start."""
    t, v = _waveform(t, v)
    if periods < 1:
        raise ValueError("at least one period is needed")
    rising = timing.crossings(t, v, level, True)
    falling = timing.crossings(t, v, level, False)
    rising = rising[rising > start]
    if rising.size < periods + 1:
        raise ValueError(f"{rising.size} rising crossings after {start:g} s, {periods + 1} needed")
    edges = rising[:periods + 1]
    high = 0.0
    for first, last in zip(edges[:-1], edges[1:]):
        inside = falling[(falling > first) & (falling < last)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling crossings in the period from {first:g} s")
        high += inside[0] - first
    span = edges[-1] - edges[0]
    return 100 * high / span, periods / span / 1e9


def off_side_pct(current_one, current_other):
    """Share in % of a pair's current that flows in its off side."""
    one, other = abs(float(current_one)), abs(float(current_other))
    if not (math.isfinite(one) and math.isfinite(other)) or one + other <= 0:
        raise ValueError(f"pair currents {current_one!r} and {current_other!r} cannot be compared")
    return 100 * min(one, other) / (one + other)


def settled_pair(t, vp, vn, ip, in_, windows, vdd):
    """Worst figures of a pre-driver over windows in which its input holds:
    {"off_side_pct", "high_below_vdd_mv", "swing_mv"}. Each window is a
    (start, stop) pair in seconds; the largest off share and distance below
    vdd and the smallest swing are kept."""
    t, vp = _waveform(t, vp)
    for other in (vn, ip, in_):
        _waveform(t, other)
    vn, ip, in_ = (np.asarray(x, dtype=float) for x in (vn, ip, in_))
    if not windows:
        raise ValueError("no window given")
    off, below, swing = [], [], []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"the window {start:g} to {stop:g} s holds no samples")
        high = max(vp[inside].mean(), vn[inside].mean())
        low = min(vp[inside].mean(), vn[inside].mean())
        off.append(off_side_pct(ip[inside].mean(), in_[inside].mean()))
        below.append(1e3 * (vdd - high))
        swing.append(1e3 * (high - low))
    return {"off_side_pct": max(off), "high_below_vdd_mv": max(below), "swing_mv": min(swing)}


def slot_starts(t, clock, slots):
    """Start of each serial slot: the clock crossing nearest slot * UI."""
    t, clock = _waveform(t, clock)
    edges = timing.all_crossings(t, clock, 0.0)
    if edges.size < 2:
        raise ValueError("the clock does not toggle")
    starts = []
    for slot in slots:
        nearest = edges[np.argmin(np.abs(edges - slot * UI))]
        if abs(nearest - slot * UI) > UI / 2:
            raise ValueError(f"no clock crossing near slot {slot}")
        starts.append(nearest)
    return starts


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _process(setup):
    return os.environ.get("SIGNOFF_PROCESS") or spice.corners()[setup.corner]["process"]


def _run(folder, name, setup, params=None):
    body = (DECKS / f"{name}.sp").read_text()
    return spice.values(spice.run(body, folder, name, setup, params=params, minutes=10))


def clock_chain_rows(folder, setup):
    """ck2g duty and frequency with the swing code at 0 and at 127, and the
    lowest divider tail voltage of both runs once the dividers run."""
    folder = Path(folder)
    rows, tails = {}, []
    for code in SWING_CODES:
        run = folder / f"clock_chain_swing{code}"
        code_bits = spice.code_params("swing", code, WIDTHS["swing"])
        point = {name: value for name, value in _run(run, "bias_point", setup, code_bits).items()
                 if name.startswith("bias_")}
        if len(point) != len(BIAS_NODES):
            raise spice.SimulationError(f"bias_point at swing code {code} printed {sorted(point)}")
        _run(run, "clock_chain", setup, code_bits | point | {"duty": CLOCK_DUTY[_process(setup)]})
        table = spice.read_table(run / "chain.dat")
        t = table["time"]
        try:
            released = timing.crossings(t, table["v(rstb)"], setup.vdd / 2, True)
            if not released.size:
                raise ValueError("rst_n never rises")
            duty, frequency = duty_and_frequency(t, table["v(ck2g)"], setup.vdd / 2,
                                                 released[0] + CHAIN_SETTLE, CHAIN_PERIODS)
        except ValueError as problem:
            raise spice.SimulationError(f"clock_chain at swing code {code}: {problem}") from None
        running = t > released[0] + CHAIN_SETTLE
        tails += [table[f"v(xdiv{div}.{node})"][running].min() for div in (8, 4) for node in ("tm", "ts")]
        rows[f"r2_swing{code}_ck2g_duty_pct"] = duty
        rows[f"r2_swing{code}_ck2g_freq_ghz"] = frequency
    rows["div_tail_min_mv"] = 1e3 * min(tails)
    return rows


def mux_figures(folder, setup):
    """Every figure of the mux deck: the main pre-driver's settled levels, the
    tap crossings after the mux clock, their skew and the main tap's edge."""
    run = Path(folder) / "mux_cml"
    _run(run, "mux_cml", setup)
    table = spice.read_table(run / "mux.dat")
    t = table["time"]
    clock = table["v(ck8p)"] - table["v(ck8n)"]
    try:
        ends = slot_starts(t, clock, [end - 2 for end in RUN_ENDS] + list(RUN_ENDS))
        windows = [(ends[index] + SETTLE, ends[index + len(RUN_ENDS)] + 5e-12) for index in range(len(RUN_ENDS))]
        figures = settled_pair(t, table["v(mainp)"], table["v(mainn)"], table["@n.xmmain.npp[ids]"],
                               table["@n.xmmain.npn[ids]"], windows, setup.vdd)

        # mixed bits after the long runs
        mixed = t > ends[-1]
        tm = t[mixed]
        edges = timing.all_crossings(tm, clock[mixed], 0.0)
        delays = {}
        for tap in ("main", "post", "pre"):
            signal = table[f"v({tap}p)"][mixed] - table[f"v({tap}n)"][mixed]
            delays[tap] = timing.delay_after(timing.all_crossings(tm, signal, 0.0), edges)
            figures[f"{tap}_cross_ps"] = delays[tap] * 1e12
        figures["tap_skew_ps"] = (max(delays.values()) - min(delays.values())) * 1e12
        main = table["v(mainp)"][mixed] - table["v(mainn)"][mixed]
        figures["main_edge_ps"] = timing.rise_time(tm, main, 2 * np.percentile(np.abs(main), 90), UI) * 1e12

        # latch outputs of the main tap against the mux phases
        rising, falling = timing.crossings(tm, clock[mixed], 0.0, True), timing.crossings(tm, clock[mixed], 0.0, False)
        margins = []
        for latch, opens, closes in (("ma", rising, falling), ("mb", falling, rising)):
            data = timing.all_crossings(tm, table[f"v({latch}p)"][mixed] - table[f"v({latch}n)"][mixed], 0.0)
            margins.append(timing.phase_margins(data, opens, closes))
        figures["latch_mux_setup_ps"] = min(margin[0] for margin in margins) * 1e12
        figures["latch_mux_hold_ps"] = min(margin[1] for margin in margins) * 1e12
    except ValueError as problem:
        raise spice.SimulationError(f"mux_cml: {problem}") from None
    window = (t > ends[-1]) & (t < t[-1] - UI)
    for tap in ("main", "post", "pre"):
        figures[f"{tap}_ma"] = -1e3 * table[f"i(vdd{tap})"][window].mean()

    # highest level of every latch output, mux output and pre-driver output
    nodes = [f"v({latch}{side})" for latch in ("ma", "mb", "sa", "sb", "ra", "rb") for side in "pn"]
    nodes += [f"v(xm{tap}.m{side})" for tap in ("main", "post", "pre") for side in "pn"]
    nodes += [f"v({tap}{side})" for tap in ("main", "post", "pre") for side in "pn"]
    try:
        highest = measure.peaks(t, {node: table[node] for node in nodes}, PEAK_FROM, t[-1])
        worst, figures["peak_over_vdd"] = measure.highest_over_supply(highest, setup.vdd)
    except ValueError as problem:
        raise spice.SimulationError(f"mux_cml: {problem}") from None
    for node, value in highest.items():
        print(f"peak of {node}: {value * 1e3:.1f} mV", file=sys.stderr)
    print(f"highest peak at {worst}", file=sys.stderr)
    return figures


def mux_rows(folder, setup):
    """Off share, high level and swing of the main tap's pre-driver."""
    figures = mux_figures(folder, setup)
    return {"mux_off_side_pct": figures["off_side_pct"],
            "predriver_high_below_vdd_mv": figures["high_below_vdd_mv"],
            "predriver_swing_mv": figures["swing_mv"]}


# ------------------------------------------------------------------------------
# Command line, for design runs
# ------------------------------------------------------------------------------

def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Clock-chain and mux block runs at one corner.")
    parser.add_argument("--corner", default="tt_0v700_25c", choices=sorted(spice.corners()))
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--only", choices=("chain", "mux"), help="one group of runs")
    args = parser.parse_args(argv)
    setup = spice.Setup(args.corner)
    figures = {}
    if args.only != "chain":
        figures |= mux_figures(args.out, setup)
    if args.only != "mux":
        figures |= clock_chain_rows(args.out, setup)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as failure:
        print(f"clock runs failed: {failure}", file=sys.stderr)
        sys.exit(1)
