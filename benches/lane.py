#!/usr/bin/env python3
# ==============================================================================
# lane.py : transistor lane with PRBS7 over the long channel
# ==============================================================================
"""Lane bench of ZARDO, run by signoff as the command bench `lane`.

Under signoff the corner header and the cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR. By hand:

    build/venv/bin/python benches/lane.py --corner tt_0v700_25c --out build/runs/lane/tt

It prints `name = number` lines only for figures. It exits non-zero when any
simulation fails, and prints the figures it has in every other case, errors
included.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from zardo import kit, measure, prbs, spice, timing  # noqa: E402

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------

BIT_RATE    = 16e9
UI          = 1 / BIT_RATE
CLOCK       = 8e9
WORD        = 8 / BIT_RATE            # one ck2g period carries eight serial bits
BITS        = 254                     # PRBS7 bits compared, two whole periods
RCAL        = 450.0
VREF        = 0.450
RAMP        = 0.5e-9                  # supplies rise from zero, as at power-up
RESET_AT    = 3.0e-9                  # rst_n released once the biases have settled
PIPELINE    = 4.0e-9                  # first ck2g edge to first far-end bit compared
TAIL        = 0.6e-9
STEP        = 1e-12
GRID        = UI / 64                 # even grid of the slicer and eye
DUTY        = {"tt": 0.50, "ss": 0.49, "ff": 0.51}
EDGE        = 15e-12
CLOCK_SWING = 0.30                    # bench clock, per side, high at VDD
WIDTHS      = {"pre": 3, "main": 6, "post": 4, "term": 6, "swing": 7}

# Long preset, a first guess until the model's training sets it
LONG_PRESET = {"main": 32, "post": 14, "pre": 2}

# Kit cells from the schematic netlist: the extracted one holds aF parasitics
# that made the lane run six times slower.
DFF = "DFFHQNx1_ASAP7_75t_R"          # CLK D QN VDD VSS
INV = "INVx1_ASAP7_75t_R"             # A VDD VSS Y
KIT_SCHEMATIC = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.cdl"


def bit_names(name):
    return [f"{name}{bit}" for bit in reversed(range(WIDTHS[name]))]


def code_sources(name, value):
    """Static code lines, most significant bit first, tied to the vdd node or to 0."""
    if not 0 <= value < 2 ** WIDTHS[name]:
        raise ValueError(f"{name} code {value} does not fit {WIDTHS[name]} bits")
    return [f"v{net} {net} {'vdd' if value >> bit & 1 else '0'} 0"
            for bit, net in zip(reversed(range(WIDTHS[name])), bit_names(name))]


def select_sources(select):
    return [f"v{net} {net} {'vdd' if net == select else '0'} 0" for net in ("selterm", "selcur", "seltrim")]


# ------------------------------------------------------------------------------
# Calibration: the logic's successive-approximation search, run on the replica
# ------------------------------------------------------------------------------

def calibration_deck(term, swing, select):
    lines = ["vdd vdd 0 {vdd}", "ven en vdd 0"]
    lines += code_sources("term", term) + code_sources("swing", swing) + select_sources(select)
    lines += [
        "xbias " + " ".join(bit_names("swing")) + " en vbncore vbndrv vdd 0 zardo_bias",
        "xreplica " + " ".join(bit_names("term")) + " selterm selcur seltrim zq vref cmpp cmpn vbndrv vdd 0 zardo_replica",
        f"rcal zq 0 {RCAL}",
        f"vvref vrefsource 0 {VREF}",
        "rvref vrefsource vref 1k",
        ".control",
        "op",
        "let compared = v(cmpp) - v(cmpn)",
        'echo "compared = $&compared"',
        "let zq_volts = v(zq)",
        'echo "zq_volts = $&zq_volts"',
        ".endc",
    ]
    return "\n".join(lines)


def comparison(folder, setup, term, swing, select, name):
    text = spice.run(calibration_deck(term, swing, select), folder, name, setup)
    found = spice.values(text)
    if "compared" not in found:
        raise spice.SimulationError(f"{name}: no comparison printed")
    return found["compared"], found["zq_volts"]


def successive_approximation(width, decide):
    """The logic's search: from the top bit down, keep a bit while the measure reads low."""
    code = 0
    for bit in reversed(range(width)):
        trial = code | 1 << bit
        if decide(trial) < 0:
            code = trial
    return code


def calibrate(folder, setup):
    # Termination: ZQ against vmid, the swing code at its reset value
    term = successive_approximation(
        WIDTHS["term"], lambda code: comparison(folder, setup, code, 64, "selterm", f"cal_term_{code}")[0])

    # Swing: the mirrored replica current into RCAL against VREF
    swing = successive_approximation(
        WIDTHS["swing"], lambda code: comparison(folder, setup, term, code, "selcur", f"cal_swing_{code}")[0])
    return term, swing


# ------------------------------------------------------------------------------
# Block runs of the design review's cases
# ------------------------------------------------------------------------------

# deck in benches/decks: {figure it prints: name printed here}. The clock-chain
# runs take minutes each and are printed at the typical corner only.
TYPICAL_RUNS = {
    "clock_chain_swing0":   {"ck2g_freq_ghz": "r2_swing0_ck2g_freq_ghz", "ck2g_duty_pct": "r2_swing0_ck2g_duty_pct"},
    "clock_chain_swing127": {"ck2g_freq_ghz": "r2_swing127_ck2g_freq_ghz", "ck2g_duty_pct": "r2_swing127_ck2g_duty_pct"},
}
CORNER_RUNS = {
    "replica_swing":        {"mirror_ratio_pct_error": "r4_mirror_ratio_pct_error"},
    "replica_ratio":        {"replica_to_output_pct_error": "r4_replica_to_output_pct_error"},
    "replica_switch":       {"zq_settle_ns": "r8_zq_settle_ns", "mux_settle_ns": "r8_mux_settle_ns",
                             "zq_settle_startup_ns": "s1_zq_settle_after_startup_ns"},
    "driver_dc":            {"branch_taps0_kohm": "s2_branch_taps0_kohm",
                             "branch_preset44_kohm": "s2_branch_preset44_kohm"},
}


def block_runs(folder, setup, decks):
    """Each deck in its own folder and ngspice process, four at a time."""
    from concurrent.futures import ThreadPoolExecutor

    def one(deck):
        text = spice.run((ROOT / "benches" / "decks" / f"{deck}.sp").read_text(), folder / deck, deck, setup)
        return spice.values(text)

    with ThreadPoolExecutor(4) as pool:
        results = dict(zip(decks, pool.map(one, decks)))
    for deck, names in decks.items():
        for figure, name in names.items():
            if figure not in results[deck]:
                raise spice.SimulationError(f"{deck} printed no {figure}")
            report(name, results[deck][figure], 5)


# ------------------------------------------------------------------------------
# Whole lane deck
# ------------------------------------------------------------------------------

SAVED = ["v(rxp)", "v(rxn)", "i(vmeter)", "v(ck2g)", "v(xtx.ck2b)", "v(xtx.ck4)", "v(xtx.ck4b)",
         "v(xtx.ck8p)", "v(xtx.ck8n)", "v(xtx.even)", "v(xtx.odd)"]
SAVED += [f"v(d{index})" for index in range(8)]
SAVED += [f"v(xtx.s1{name})" for name in "abcd"]
SAVED += [f"v(xtx.l{name}{side})" for name in "abcdefg" for side in "pn"]
SAVED += [f"v(xtx.{tap}{side})" for tap in ("pre", "main", "post") for side in "pn"]
SAVED += ["v(txp)", "v(txn)"]


def lane_deck(setup, codes, stop, data=None, kit_file=None):
    """The whole transistor lane. data is None for the clock-only first run."""
    process = os.environ.get("SIGNOFF_PROCESS") or spice.corners()[setup.corner]["process"]
    period = 1 / CLOCK
    high = period * DUTY[process] - EDGE
    ramp = f"pwl(0 0 {RAMP:.3g} {{vdd}})"
    lines = [f".include {kit_file}", f"vdd vdd 0 {ramp}", f"vbench vddbench 0 {ramp}", f"vtt vtt 0 {ramp}",
             "vmeter vssdata 0 0", "ven en vdd 0"]

    # Bench clock through 50 ohm, high at VDD
    low_level = f"{{vdd-{CLOCK_SWING}}}"
    lines += [
        f"vckp ckpsource 0 pulse({low_level} {{vdd}} {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})",
        f"vckn cknsource 0 pulse({{vdd}} {low_level} {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})",
        "rckp ckpsource ckinp 50", "rckn cknsource ckinn 50"]

    # rst_n through a kit inverter
    lines += [f"vrst rstsource 0 pwl(0 0 {RAMP:.3g} {{vdd}} {RESET_AT:.6g} {{vdd}} {RESET_AT + 20e-12:.6g} 0)",
              f"xrstinv rstsource vddbench 0 rstb {INV}"]

    # Codes, selects and calibration pins
    lines += code_sources("pre", codes["pre"]) + code_sources("main", codes["main"])
    lines += code_sources("post", codes["post"]) + code_sources("term", codes["term"])
    lines += code_sources("swing", codes["swing"]) + select_sources("selterm")
    lines += [f"rcal zq 0 {RCAL}", f"vvref vrefsource 0 {VREF}", "rvref vrefsource vref 1k",
              "ccmpp cmpp 0 5f", "ccmpn cmpn 0 5f"]

    # Eight kit flip-flops on ck2g, each D from a kit inverter, so QN carries the bit
    for index in range(8):
        source = data[index] if data is not None else "0"
        lines += [f"vdata{index} dsource{index} 0 {source}",
                  f"xdinv{index} dsource{index} vddbench 0 dbar{index} {INV}",
                  f"xff{index} ck2g dbar{index} d{index} vddbench 0 {DFF}"]

    # Lane
    pins = ["ckinp ckinn rstb en", " ".join(f"d{index}" for index in range(8)), "ck2g",
            " ".join(bit_names("pre") + bit_names("main") + bit_names("post")),
            " ".join(bit_names("term")), " ".join(bit_names("swing")),
            "selterm selcur seltrim zq vref cmpp cmpn txp txn vdd vssdata"]
    lines.append("xtx " + " ".join(pins) + " zardo_tx")

    # Long channel, far-end pads and termination to VTT
    lines += ["xchannel txp txn rxp rxn zardo_channel_long",
              "cfarp rxp 0 {150f*cscale}", "cfarn rxn 0 {150f*cscale}",
              "rfarp rxp vtt 50", "rfarn rxn vtt 50"]

    # The run starts from zero with the supplies, as at power-up. The kit
    # flip-flops and the tree have no operating point at the fast corner.
    lines += [".save " + " ".join(SAVED), f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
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
# Main
# ------------------------------------------------------------------------------

def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--eye-png", help="write the far-end eye here")
    parser.add_argument("--no-block-runs", action="store_true", help="skip the review's block runs (design runs only)")
    parser.add_argument("--behavioural", action="store_true",
                        help="debug deck on the behavioural views of circuits/behavioural (design runs only)")
    args = parser.parse_args(argv)

    setup = spice.Setup(args.corner, behavioural=args.behavioural)
    if args.behavioural and setup.under_signoff:
        raise ValueError("the behavioural views serve design runs only, never a signoff bench")
    if setup.under_signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(args.out or ROOT / "build" / "runs" / "lane" / setup.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = setup.vdd

    # Codes
    views = "behavioural views" if args.behavioural else "transistor replica"
    print(f"note: the termination and swing codes come from the bench's successive-approximation "
          f"search on the {views}, standing in for the calibration logic")
    term, swing = calibrate(folder, setup)
    report("term_code", term)
    report("swing_code", swing)
    report("term_code_margin_lsb", min(term, 2 ** WIDTHS["term"] - 1 - term))
    report("swing_code_margin_lsb", min(swing, 2 ** WIDTHS["swing"] - 1 - swing))
    codes = dict(LONG_PRESET, term=term, swing=swing)

    # Block runs of the review's cases
    if not (args.no_block_runs and not setup.under_signoff):
        typical = (os.environ.get("SIGNOFF_PROCESS") or spice.corners()[setup.corner]["process"]) == "tt"
        block_runs(folder, setup, CORNER_RUNS | (TYPICAL_RUNS if typical else {}))

    kit_file = folder / "kit_cells.sp"
    kit.extract([DFF, INV], kit_file, Path(os.environ["PDK_ROOT"]) / KIT_SCHEMATIC)

    # Clock-only run: where ck2g's rising edges fall after reset
    clock_stop = RESET_AT + 1.6e-9
    spice.run(lane_deck(setup, codes, clock_stop, kit_file=kit_file), folder, "lane_clock", setup,
              includes=["circuits/zardo_tx.sp", "channels/zardo_channel_long.sp"], minutes=20)
    table = spice.read_table(folder / "lane.dat")
    t = table["time"]
    edges = timing.crossings(t, table["v(ck2g)"], vdd / 2, True)
    edges = edges[edges > RESET_AT]
    if edges.size < 3:
        raise spice.SimulationError(f"ck2g shows {edges.size} rising edges in 1.6 ns after reset")
    periods = np.diff(edges[-3:])
    if np.max(np.abs(periods - WORD)) > 5e-12:
        raise spice.SimulationError(f"ck2g periods {periods * 1e12} ps, not {WORD * 1e12:.0f} ps")
    first_edge = edges[-1] - WORD * round((edges[-1] - edges[0]) / WORD)
    report("div_first_edge_ns", (first_edge - RESET_AT) * 1e9)

    # Whole run
    compare_start = first_edge + PIPELINE
    stop = compare_start + BITS * UI + TAIL
    words = int(math.ceil((stop - first_edge) / WORD)) + 2
    serial = prbs.prbs7(words * 8)
    spice.run(lane_deck(setup, codes, stop, data_sources(first_edge, words, serial), kit_file), folder, "lane",
              setup, includes=["circuits/zardo_tx.sp", "channels/zardo_channel_long.sp"], minutes=40)
    table = spice.read_table(folder / "lane.dat")
    t = table["time"]

    # Far-end slicer, aligner and eye
    grid, far = measure.resample(t, table["v(rxp)"] - table["v(rxn)"], GRID)
    compare_start = grid[0] + round((compare_start - grid[0]) / GRID) * GRID
    compare_stop = compare_start + BITS * UI
    phase = measure.best_phase(grid, far, UI, compare_start, compare_stop, 0.45)
    received = measure.slice_bits(grid, far, UI, compare_start + phase, BITS)
    periodic = prbs.prbs7(BITS + prbs.prbs7_period())
    offset, errors, compared = measure.align(received, periodic, prbs.prbs7_period())
    sent = periodic[offset:offset + BITS]
    height, phase = measure.eye_height(grid, far, UI, compare_start, compare_stop, 0.45, sent)
    report("errors_long", errors)
    report("bits_long", compared)
    report("eye_mv_long", height * 1e3, 4)
    if args.eye_png:
        from zardo import eye_plot
        eye_plot.plot_eye(args.eye_png, grid, far, UI, compare_start, compare_stop,
                          f"Long channel, far end, {setup.corner} (transistors)", 0.45, sent)

    # Energy over two whole PRBS periods
    power = measure.average_power(t, table["i(vmeter)"], vdd, compare_start, prbs.prbs7_period() * UI, 2)
    report("energy_pj_per_bit", measure.energy_per_bit(power, BIT_RATE), 4)
    report("data_path_ma", power / vdd * 1e3, 4)

    # Interface windows
    window = (t > first_edge + WORD) & (t < stop - TAIL)
    tw = t[window]

    def edges_of(name, level=None):
        return timing.all_crossings(tw, table[name][window], vdd / 2 if level is None else level)

    data_edges = np.sort(np.concatenate([edges_of(f"v(d{index})") for index in range(8)]))
    first_sample = timing.crossings(tw, table["v(xtx.ck2b)"][window], vdd / 2, True)
    setup_ps, hold_ps = timing.window_margins(data_edges, first_sample)
    report("rtl_tree_setup_ps", setup_ps * 1e12, 4)
    report("rtl_tree_hold_ps", hold_ps * 1e12, 4)

    tree_edges = np.sort(np.concatenate([edges_of("v(xtx.even)"), edges_of("v(xtx.odd)")]))
    clock8 = table["v(xtx.ck8p)"][window] - table["v(xtx.ck8n)"][window]
    rising8, falling8 = timing.crossings(tw, clock8, 0.0, True), timing.crossings(tw, clock8, 0.0, False)
    setup_ps, hold_ps = timing.window_margins(tree_edges, rising8)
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

    # Tap crossing times after the clock edge, and the main tap's edge
    clock_edges = np.sort(np.concatenate([rising8, falling8]))
    delays = {}
    for tap in ("pre", "main", "post"):
        delays[tap] = timing.delay_after(timing.all_crossings(tw, differential(tap), 0.0), clock_edges)
        report(f"{tap}_cross_ps", delays[tap] * 1e12, 4)
    report("tap_skew_ps", (max(delays.values()) - min(delays.values())) * 1e12, 4)
    main_swing = np.percentile(np.abs(differential("main")), 90) * 2
    report("main_edge_ps", timing.rise_time(tw, differential("main"), main_swing, UI) * 1e12, 4)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
