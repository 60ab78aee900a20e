# ==============================================================================
# select_runs.py : output level across the tracking loop's select changes
# ==============================================================================
"""The output stage behind zardo_bias and its pre-drivers, into the short
channel and its far end, with zardo_replica and zardo_comparator on the same
nets as in zardo_tx, while the selects and the trim step as the tracking
loop steps them. Data are static and the taps at zero, so any move of the
differential output level comes from the replica's mode changes and the
comparator."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

from zardo import codes as code_words, measure, plant  # noqa: E402
from zardo_sim import spice  # noqa: E402

import driver_runs  # noqa: E402
from bench_output import progress, side_by_side  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

RAMP         = 1e-9                   # supplies rise from zero
CAL_PERIOD   = 8e-9                   # comparator clock, 125 MHz
FIRST_EDGE   = 4e-9                   # first rising edge of the clock source's inverse
SELECT_DELAY = 150e-12                # selects and trim after the clock source's edge
SELECT_EDGE  = 30e-12
CLOCK_EDGE   = 15e-12
SLOTS        = 8                      # termination in slots 0 to 3, swing in 4 to 7
READ_FROM    = 84e-9                  # output read from here on
CYCLES       = 17                     # comparator clock edges in the run
MAX_STEPS    = (5e-12, 2.5e-12)       # maximum steps, the next after a stall
DATA_STATES  = (1, 0)                 # static data on every tap, for design runs

# CI runs data 1 alone: both states read the same to four digits at every
# corner and temperature end (design note 5.30).
CI_STATES    = (1,)
WAVES        = ("v(txp)", "v(txn)", "v(vbndrv)", "v(selcur)", "v(zq)")


def slot_levels(slot, centre, bands):
    """(selterm, selcur, trim code) that the tracking loop holds in a slot:
    slots 0 to 3 compare the termination and 4 to 7 the swing, even slots
    on the upper threshold."""
    if not 0 <= slot < SLOTS:
        raise ValueError(f"slot {slot} out of 0..{SLOTS - 1}")
    swing = slot >= SLOTS // 2
    band = bands["swing" if swing else "term"]
    return (0 if swing else 1), (1 if swing else 0), code_words.trim_threshold(centre, band, slot % 2 == 0)


def schedule(centre, bands, cycles=CYCLES):
    """[(time, selterm, selcur, trim)]: the levels before the first clock
    edge (the last slot's) and after each edge, SELECT_DELAY after it."""
    levels = [(0.0,) + slot_levels(SLOTS - 1, centre, bands)]
    for cycle in range(cycles):
        levels.append((FIRST_EDGE + cycle * CAL_PERIOD + SELECT_DELAY,) + slot_levels(cycle % SLOTS, centre, bands))
    return levels


def stepped(levels):
    """A pwl of 0/1 levels (at {vdd}) that steps at each time where the level changes."""
    points = [f"0 {{vdd*{levels[0][1]}}}"]
    for (_, before), (at, after) in zip(levels, levels[1:]):
        if after != before:
            points.append(f"{at:.6g} {{vdd*{before}}} {at + SELECT_EDGE:.6g} {{vdd*{after}}}")
    return "pwl(" + " ".join(points) + ")"


def selcur_edges(plan, after):
    """[(time, rising)] of the selcur steps at or after a time, at their midpoints."""
    edges = []
    for (_, _, before, _), (at, _, now, _) in zip(plan, plan[1:]):
        if now != before and at >= after:
            edges.append((at + SELECT_EDGE / 2, bool(now)))
    return edges


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def select_deck(plan, kit_file, inverter, flop, stop, max_step, bit):
    deck = driver_runs.Deck()
    deck.add(f".include {Path(kit_file).resolve()}")

    # Bias, pre-drivers and output stage into the short channel and its far end
    driver_runs.stage(deck, supply=f"pwl(0 0 {RAMP:.3g} {{vdd}})", bit=bit)

    # Selects and trim as the tracking loop steps them
    deck.add(f"vselterm selterm 0 {stepped([(at, term) for at, term, _, _ in plan])}",
             f"vselcur selcur 0 {stepped([(at, cur) for at, _, cur, _ in plan])}",
             "vseltrim seltrim 0 0")
    for bit, net in zip(reversed(range(code_words.WIDTHS["trim"])), driver_runs.bit_names("trim")):
        deck.add(f"v{net} {net} 0 {stepped([(at, trim >> bit & 1) for at, _, _, trim in plan])}")

    # Replica, ZQ pad, RCAL, VREF and the comparator, clocked through a kit inverter
    deck.add("xreplica " + " ".join(driver_runs.bit_names("term"))
             + " selterm selcur seltrim zq vref cmpp cmpn vbndrv vdd 0 zardo_replica")
    deck.add("cpadzq zq 0 {150f*cscale}", f"rcal zq 0 {plant.RCAL}",
             f"vvref vrefsource 0 {plant.VREF}", "rvref vrefsource vref 1k")
    high = CAL_PERIOD / 2 - 1.5 * CLOCK_EDGE
    deck.add(f"vcmpck cmpcksource 0 pulse(0 {{vdd}} {FIRST_EDGE - CAL_PERIOD / 2:.6g} {CLOCK_EDGE:.3g} "
             f"{CLOCK_EDGE:.3g} {high:.6g} {CAL_PERIOD:.6g})",
             f"xcmpckinv cmpcksource vdd 0 cmpck {inverter}")
    deck.add("xcmp cmpp cmpn cmpck " + " ".join(driver_runs.bit_names("trim")) + " cmpout vdd 0 zardo_comparator",
             f"xcmpff cmpck cmpout cmpq vdd 0 {flop}")

    # Wire loads of zardo_tx on the nets between these blocks
    wires = {"vbncore": 2, "vbndrv": 2, "en": 2, "zq": 10, "cmpp": 1, "cmpn": 1,
             "cmpout": 1, "vref": 1, "cmpck": 2, "selterm": 2, "selcur": 2, "seltrim": 2}
    for name in ("pre", "main", "post", "term", "swing", "trim"):
        wires |= {net: 2 for net in driver_runs.bit_names(name)}
    deck.add(*(f"cw_{net} {net} 0 {{{farads}f*wire*cscale}}" for net, farads in wires.items()))

    deck.add(".save " + " ".join(WAVES))
    # The default charge tolerance stalled every corner at the comparator's
    # first decision ("timestep too small"), as in its own benches.
    deck.run("option chgtol=1e-18", f"tran 1p {stop:.6g} 0 {max_step:.3g} uic", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=10", "wrdata select.dat " + " ".join(WAVES))
    return deck


def run_state(folder, setup, plan, params, kit_file, inverter, flop, stop, bit):
    """The select deck with every tap's data static at bit: its saved waveforms."""
    for attempt, max_step in enumerate(MAX_STEPS):
        deck = select_deck(plan, kit_file, inverter, flop, stop, max_step, bit)
        try:
            spice.run(deck.body(), folder, "select", setup, includes=[driver_runs.CHANNEL], params=params,
                      minutes=20)
            break
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or attempt == len(MAX_STEPS) - 1:
                raise
            progress(f"select run, data {bit}: timestep too small at {max_step * 1e12:.1f} ps maximum step, "
                     "run again")
    return spice.read_table(Path(folder).resolve() / "select.dat")


def edge_figures(table, edges, stop):
    """The level's and vbndrv's steady values and their deviations after
    each selcur rise and fall of edges [(time, rising)], from READ_FROM."""
    if not any(rising for _, rising in edges) or all(rising for _, rising in edges):
        raise ValueError(f"the edges hold no selcur rise and fall: {edges}")
    t = table["time"]
    level = table["v(txp)"] - table["v(txn)"]
    if level[t >= READ_FROM].mean() < 0:
        level = -level
    times = [at for at, _ in edges]
    found = measure.level_deviation(t, level, READ_FROM, times, stop)
    bias = measure.level_deviation(t, table["v(vbndrv)"], READ_FROM, times, stop)
    rows = {"select_level_mv": found.reference * 1e3,
            "select_swing_dev_pct": 100 * max(abs(value) for value in found.deviations),
            "select_vbndrv_mv": bias.reference * 1e3}
    for kind, rising in (("rise", True), ("fall", False)):
        picked = [index for index, (_, up) in enumerate(edges) if up == rising]
        worst = max(picked, key=lambda index: abs(found.deviations[index]))
        rows[f"select_{kind}_dev_pct"] = 100 * found.deviations[worst]
        rows[f"select_{kind}_dev_ps"] = found.times[worst] * 1e12
        rows[f"select_{kind}_vbndrv_mv"] = 1e3 * max((bias.deviations[index] * bias.reference for index in picked),
                                                     key=abs)
    return rows


def worst_state(by_state):
    """The figures of the data state with the largest deviation, {bit: rows},
    with each state's deviation as select_swing_dev_pct_dataBIT."""
    if not by_state:
        raise ValueError("no data state was run")
    bit = max(by_state, key=lambda key: by_state[key]["select_swing_dev_pct"])
    rows = dict(by_state[bit])
    rows |= {f"select_swing_dev_pct_data{key}": found["select_swing_dev_pct"] for key, found in by_state.items()}
    return rows


def select_rows(folder, setup, codes, kit_file, inverter, flop, preset=None, states=CI_STATES):
    """The differential output level's largest deviation from its steady
    value over a selcur rise and fall, with the logic's codes and each
    static data state of states, taps at zero unless a preset is given."""
    plan = schedule(codes["trim"], code_words.dead_bands())
    stop = FIRST_EDGE + (CYCLES - 1) * CAL_PERIOD + CAL_PERIOD * 0.99
    edges = selcur_edges(plan, READ_FROM)
    params = driver_runs.code_params(term=codes["term"], swing=codes["swing"],
                                     **(preset or code_words.presets()["taps0"]))
    tables = side_by_side({bit: (run_state, Path(folder) / f"data{bit}", setup, plan, params, kit_file, inverter,
                                 flop, stop, bit) for bit in states})
    return worst_state({bit: edge_figures(table, edges, stop) for bit, table in tables.items()})
