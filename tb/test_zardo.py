# ==============================================================================
# test_zardo.py : cocotb cases of the logic around the plant
# ==============================================================================

import dataclasses
import math

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from zardo.plant import RCAL, T_CENTRE, VREF
from zardo.prbs import prbs7
from zardo_env import (BAND, CODES, CTRL, FORCE_SWING, FORCE_TERM, LONG, SHORT, STATUS, STEP_FAIL, STEP_IDLE,
                       STEP_NAMES, STEP_SWING, STEP_TERM, STEP_TRACK, STEP_TRIM, TAPS, TIMEOUT, TRIM, FallWatch, Loop,
                       PrbsMonitor, comparator_residual, drift_points, glide_ns, load_plant, now_ns, power_up, read,
                       save_figures, settle, signed_trim, swing_switch, term_switch, tour, value, write)

SWING_RESET = 64
LONG_RESET = (34, 14, 0)
SHORT_RESET = (43, 5, 0)
TERM_RESET = 32
CKCAL_NS = 8.0
SWING_BAND_PCT = 6.0

# Time-out at its reset value: 16 x 16 ckcal cycles
TIMEOUT_NS = 256 * CKCAL_NS


def codes(dut):
    return value(dut.term), value(dut.swing), value(dut.trim)


async def bring_up(dut, loop, limit_us=20.0):
    await power_up(dut)
    finished = await settle(dut, limit_us)
    assert finished is not None, "bring-up neither finished nor failed"
    assert value(dut.data_en) == 1, f"bring-up failed, step {value(dut.fail_step)}"
    return finished


class Excursion:
    """Largest swing deviation and code span while it watches."""

    def __init__(self, loop, reference):
        self.loop = loop
        self.reference = reference
        self.worst_pct = 0.0
        self.last_outside_ns = None
        self.swing_codes = set()
        self.term_codes = set()
        self.active = True
        loop.watchers.append(self)

    def __call__(self, record):
        if not self.active:
            return
        deviation = 100.0 * abs(self.loop.swing_vppd() / self.reference - 1.0)
        self.worst_pct = max(self.worst_pct, deviation)
        if deviation > SWING_BAND_PCT:
            self.last_outside_ns = record[0]
        self.swing_codes.add(value(self.loop.dut.swing))
        self.term_codes.add(value(self.loop.dut.term))

    def stop(self):
        self.active = False


# ------------------------------------------------------------------------------
# 1. Bring-up
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=100, timeout_unit="us")
async def bringup(dut):
    plant = load_plant()
    loop = Loop(dut, plant)
    await power_up(dut)
    start = now_ns()
    finished = await settle(dut)
    assert finished is not None, "bring-up neither finished nor failed"
    term, swing, _ = codes(dut)
    centre = await read(dut, TRIM)
    status = await read(dut, STATUS)
    presets = {name: await read(dut, address) for name, address in (("long", LONG), ("short", SHORT))}

    residual = comparator_residual(plant, centre, loop.temp)
    figures = {
        "term_code": term,
        "swing_code": swing,
        "trim_code": centre,
        "trim_signed": signed_trim(centre),
        "status": status,
        "term_ideal": term_switch(plant, loop.temp, loop.vdd, residual),
        "swing_ideal": swing_switch(plant, loop.temp, loop.vdd, residual),
        "trim_ideal": (plant.offset_v + plant.offset_t1 * (loop.temp - T_CENTRE)) / plant.trim_lsb_v,
        "term_ideal_no_offset": term_switch(plant, loop.temp, loop.vdd),
        "swing_ideal_no_offset": swing_switch(plant, loop.temp, loop.vdd),
        "bringup_us": (finished - start) / 1000.0,
        **{f"{name}_preset": {"main": word & 0x3F, "post": word >> 8 & 0xF, "pre": word >> 12 & 0x7}
           for name, word in presets.items()},
    }
    save_figures("bringup", figures)
    dut._log.info("bring-up %s", figures)

    assert value(dut.data_en) == 1 and value(dut.cal_fail) == 0, f"status {status:#x}"
    assert status & 0x7 == STEP_TRACK
    assert abs(term - figures["term_ideal"]) <= 1.0
    assert abs(swing - figures["swing_ideal"]) <= 1.0
    assert abs(signed_trim(centre) - figures["trim_ideal"]) <= 1.0


# ------------------------------------------------------------------------------
# 2. VREF out of range
# ------------------------------------------------------------------------------

def off_range(plant, temp, vdd, end, margin_v):
    """The plant with its swing target beyond one end of the code range.

    ZQ at the end code misses VREF by margin_v (positive: ZQ above VREF at
    code 0, negative: ZQ below VREF at code 127).
    """
    code = 0 if end == "low" else 127
    current = plant.cur_slope * (code + plant.cur_offset) * plant.cur_drift.factor(temp, vdd, plant.vdd_nominal)
    mirror = (VREF + margin_v) / (current * RCAL)
    return dataclasses.replace(plant, mirror_ratio=mirror)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def vref_range(dut):
    base = load_plant()
    loop = Loop(dut, base)
    runs = [("low", +0.020), ("high", -0.020), ("low", +0.150)]
    figures = {}
    failures = []
    harness = []
    for index, (end, margin) in enumerate(runs):
        loop.plant = off_range(base, loop.temp, loop.vdd, end, margin)
        await power_up(dut)
        finished = await settle(dut, 10.0)
        assert finished is not None, "neither data enabled nor a failure"
        status = await read(dut, STATUS)
        await Timer(200, "ns")

        # cmpck keeps running after the failure (R2). ck2g is the harness's own
        # divider model, which no RTL slip can stop, so its count is a harness
        # check only: it shows that the clocks ran through the watch.
        ck2g = FallWatch(dut.dut.ck2g)
        cmpck = FallWatch(dut.cmpck)
        await Timer(1000, "ns")
        ck2g.stop()
        cmpck.stop()

        name = f"run{index}_{end}_{round(abs(margin) * 1000)}mv"
        result = {
            "fail_step": value(dut.fail_step), "fail_range": value(dut.fail_range), "status": status,
            "swing": value(dut.swing), "data_en": value(dut.data_en),
            "harness_ck2g_mhz": ck2g.count / 1.0, "cmpck_mhz": cmpck.count / 1.0,
        }
        figures[name] = result
        dut._log.info("%s %s", name, result)
        if abs(result["harness_ck2g_mhz"] - 2000) > 2:
            harness.append(name)
        if not (result["fail_step"] == STEP_SWING and result["swing"] == SWING_RESET and result["data_en"] == 0
                and value(dut.cal_step) == STEP_FAIL and status & 0x30 == 0x30
                and abs(result["cmpck_mhz"] - 125) <= 1):
            failures.append(name)
    save_figures("vref_range", figures)
    assert not harness, f"harness check: the divider model's ck2g did not run at 2000 MHz in {harness}"
    assert not failures, f"runs that did not report a swing failure: {failures}"


# ------------------------------------------------------------------------------
# 3, 4. Stuck comparator
# ------------------------------------------------------------------------------

async def stuck_runs(dut, level):
    """Stuck from reset (the trim step stalls), then from the start of each later step."""
    loop = Loop(dut, load_plant())
    figures = {}
    failures = []
    for step in (STEP_TRIM, STEP_TERM, STEP_SWING):
        loop.stuck = None
        await power_up(dut)
        while value(dut.cal_step) != step:
            await RisingEdge(dut.cmpck)
        loop.stuck = level
        start = now_ns()
        finished = await settle(dut, 10.0)
        assert finished is not None, "no failure reported"
        status = await read(dut, STATUS)
        name = f"stuck_in_{STEP_NAMES[step]}"
        result = {
            "fail_step": value(dut.fail_step), "fail_range": value(dut.fail_range), "status": status,
            "elapsed_ns": finished - start, "swing": value(dut.swing), "data_en": value(dut.data_en),
        }
        figures[name] = result
        dut._log.info("%s %s", name, result)
        # The time-out fires, at its register value, and the status names the step
        if not (result["fail_step"] == step and result["fail_range"] == 0 and (status >> 4) & 3 == step
                and TIMEOUT_NS - 4 * CKCAL_NS <= result["elapsed_ns"] <= TIMEOUT_NS + 4 * CKCAL_NS
                and result["swing"] == SWING_RESET and result["data_en"] == 0):
            failures.append(name)
    loop.stuck = None
    return figures, failures


@cocotb.test(timeout_time=200, timeout_unit="us")
async def stuck_high(dut):
    figures, failures = await stuck_runs(dut, True)
    save_figures("stuck_high", figures)
    assert not failures, f"runs without a time-out of the stalled step: {failures}"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def stuck_low(dut):
    figures, failures = await stuck_runs(dut, False)
    save_figures("stuck_low", figures)
    assert not failures, f"runs without a time-out of the stalled step: {failures}"


# ------------------------------------------------------------------------------
# 5. Cold start with the dividers held by rst_n (R1)
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=100, timeout_unit="us")
async def cold_start(dut):
    Loop(dut, load_plant())
    figures = {}

    # Power-up: rst_n low for 2 us, ck2g stands still. A clock left running by
    # an earlier case stops within its half period, before the watch starts.
    dut.rst_n.value = 0
    await Timer(1, "ns")
    ck2g = FallWatch(dut.dut.ck2g)
    await Timer(2, "us")
    ck2g.stop()
    held = {
        "ck2g_edges_in_reset": ck2g.count, "cmpck": value(dut.cmpck), "data_en": value(dut.data_en),
        "term": value(dut.term), "swing": value(dut.swing), "trim": value(dut.trim),
        "selects": (value(dut.selcur), value(dut.selterm), value(dut.seltrim)), "d": value(dut.d),
    }
    assert held == {"ck2g_edges_in_reset": 0, "cmpck": 0, "data_en": 0, "term": TERM_RESET,
                    "swing": SWING_RESET, "trim": 0, "selects": (0, 0, 1), "d": 0}, held

    released = now_ns()
    dut.rst_n.value = 1
    finished = await settle(dut, 10.0)
    assert finished is not None and value(dut.data_en) == 1, "no data enabled after reset"
    figures["cold_data_en_us"] = (finished - released) / 1000.0

    # Warm reset while tracking, then again from reset
    await Timer(1, "us")
    dut.rst_n.value = 0
    await Timer(500, "ns")
    assert value(dut.data_en) == 0 and value(dut.swing) == SWING_RESET and value(dut.cal_step) == STEP_IDLE
    released = now_ns()
    dut.rst_n.value = 1
    finished = await settle(dut, 10.0)
    assert finished is not None and value(dut.data_en) == 1, "no data enabled after a warm reset"
    figures["warm_data_en_us"] = (finished - released) / 1000.0
    save_figures("cold_start", figures)
    dut._log.info("cold start %s", figures)


# ------------------------------------------------------------------------------
# 6. Temperature ramp with traffic
# ------------------------------------------------------------------------------

RAMP_US = 10.0
HOLD_US = 1.0


@cocotb.test(timeout_time=200, timeout_unit="us")
async def ramp(dut):
    plant = load_plant()
    loop = Loop(dut, plant, temp=0.0)
    await bring_up(dut, loop)
    reference = loop.swing_vppd()
    swing_start = value(dut.swing)

    prbs = PrbsMonitor(dut)
    data_falls = FallWatch(dut.data_en)
    excursion = Excursion(loop, reference)

    start = now_ns() + HOLD_US * 1000.0
    ramp_ns = RAMP_US * 1000.0

    def profile(time):
        elapsed = time - start
        if elapsed < 0:
            temp = 0.0
        elif elapsed < ramp_ns:
            temp = 100.0 * elapsed / ramp_ns
        elif elapsed < ramp_ns + HOLD_US * 1000.0:
            temp = 100.0
        elif elapsed < 2 * ramp_ns + HOLD_US * 1000.0:
            temp = 100.0 * (1.0 - (elapsed - ramp_ns - HOLD_US * 1000.0) / ramp_ns)
        else:
            temp = 0.0
        return temp, plant.vdd_nominal

    loop.profile = profile
    await Timer(2 * RAMP_US + 3 * HOLD_US, "us")
    excursion.stop()
    prbs.stop()
    data_falls.stop()

    figures = {
        "ramp_swing_dev_pct": excursion.worst_pct,
        "ramp_code_moves": max(excursion.swing_codes) - min(excursion.swing_codes),
        "ramp_term_moves": max(excursion.term_codes) - min(excursion.term_codes),
        "ramp_swing_start": swing_start,
        "ramp_swing_span": [min(excursion.swing_codes), max(excursion.swing_codes)],
        "ramp_term_code_min": min(excursion.term_codes),
        "ramp_term_code_max": max(excursion.term_codes),
        "ramp_swing_code_min": min(excursion.swing_codes),
        "ramp_swing_code_max": max(excursion.swing_codes),
        "ramp_prbs_words": prbs.words,
        "ramp_prbs_errors": prbs.errors,
        "ramp_data_en_falls": data_falls.count,
    }
    save_figures("ramp", figures)
    dut._log.info("ramp %s", figures)
    assert data_falls.count == 0, "data_en fell during the ramp"
    assert prbs.errors == 0 and prbs.words > 0.9 * (2 * RAMP_US + 3 * HOLD_US) * 500
    assert excursion.worst_pct <= SWING_BAND_PCT


# ------------------------------------------------------------------------------
# 7. Supply step
# ------------------------------------------------------------------------------

STEP_WINDOW_US = 4.0


@cocotb.test(timeout_time=200, timeout_unit="us")
async def supply_step(dut):
    plant = load_plant()
    loop = Loop(dut, plant)
    await bring_up(dut, loop)
    reference = loop.swing_vppd()
    await Timer(2, "us")
    data_falls = FallWatch(dut.data_en)

    figures = {}
    recoveries = {}
    for label, factor in (("minus5", 0.95), ("back", 1.0), ("plus5", 1.05)):
        loop.vdd = plant.vdd_nominal * factor
        stepped = now_ns()
        excursion = Excursion(loop, reference)
        await Timer(STEP_WINDOW_US, "us")
        excursion.stop()
        recovered = 0.0 if excursion.last_outside_ns is None else (excursion.last_outside_ns - stepped) / 1000.0
        recoveries[label] = recovered
        figures[f"step_{label}_recovery_us"] = recovered
        figures[f"step_{label}_worst_pct"] = excursion.worst_pct
        figures[f"step_{label}_settled_pct"] = 100.0 * abs(loop.swing_vppd() / reference - 1.0)
    data_falls.stop()

    figures["step_recovery_us"] = max(recoveries["minus5"], recoveries["plus5"])
    figures["step_data_en_falls"] = data_falls.count
    save_figures("supply_step", figures)
    dut._log.info("supply step %s", figures)
    assert data_falls.count == 0, "data_en fell during the supply steps"
    for label in recoveries:
        assert figures[f"step_{label}_settled_pct"] <= SWING_BAND_PCT, f"{label}: swing not back within 6%"
    assert figures["step_recovery_us"] <= 2.0


# ------------------------------------------------------------------------------
# 8. No dither at a settled code (R6)
# ------------------------------------------------------------------------------

DITHER_SETTLE_US = 2.0
DITHER_WATCH_US = 12.0
SWEEP_SETTLE_US = 1.5
SWEEP_WATCH_US = 3.0

# Noisy pass: the comparator noise that the tt plant set carries, input-referred,
# on a seed of its own. At ff the dead band clears one LSB by only 0.5 mV
# (termination) and 0.75 mV (swing), the least of the three corners.
DITHER_NOISE_V = 0.2e-3
DITHER_SEED = 11


def targets_off(base, term, swing, lsbs):
    """The plant with VREF and the termination target moved by `lsbs` code LSBs."""
    swing_lsb = 1.0 / (swing + base.cur_offset)
    term_lsb = 1.0 / (term + base.term_offset)
    plant = dataclasses.replace(base, mirror_ratio=base.mirror_ratio / (1.0 + lsbs * swing_lsb),
                                term_slope=base.term_slope / (1.0 + lsbs * term_lsb))
    plant._random = base._random
    return plant


class MoveCount:
    """Moves of each code, and reversals: a move against the code's last one."""

    def __init__(self, loop):
        self.dut = loop.dut
        self.previous = (value(self.dut.term), value(self.dut.swing))
        self.moves = [0, 0]
        self.reversals = [0, 0]
        self.direction = [0, 0]

    def __call__(self, record):
        now = (value(self.dut.term), value(self.dut.swing))
        for index in (0, 1):
            step = now[index] - self.previous[index]
            if step:
                self.moves[index] += 1
                direction = 1 if step > 0 else -1
                if direction == -self.direction[index]:
                    self.reversals[index] += 1
                self.direction[index] = direction
        self.previous = now


async def watch_moves(loop, watch_us):
    count = MoveCount(loop)
    loop.watchers.append(count)
    await Timer(watch_us, "us")
    loop.watchers.remove(count)
    return count


async def dither_pass(dut, loop, base):
    """Bring-up on `base`, then the settled watch 0.9 LSB off and the sweep."""
    loop.plant = base
    await bring_up(dut, loop)
    term, swing, _ = codes(dut)

    # VREF and the termination target 0.9 LSB off, settle, then watch
    loop.plant = targets_off(base, term, swing, 0.9)
    await Timer(DITHER_SETTLE_US, "us")
    settled = codes(dut)[:2]
    watch = await watch_moves(loop, DITHER_WATCH_US)

    # Then every tenth of an LSB across one code
    sweep = []
    for tenth in range(11):
        loop.plant = targets_off(base, term, swing, tenth / 10.0)
        await Timer(SWEEP_SETTLE_US, "us")
        sweep.append(await watch_moves(loop, SWEEP_WATCH_US))

    return {
        "calibrated": [term, swing], "settled": list(settled),
        "term_moves": watch.moves[0], "swing_moves": watch.moves[1],
        "term_reversals": watch.reversals[0], "swing_reversals": watch.reversals[1],
        "sweep_moves": [sum(step.moves) for step in sweep],
        "sweep_reversals": [sum(step.reversals) for step in sweep],
    }


@cocotb.test(timeout_time=600, timeout_unit="us")
async def dither(dut):
    quiet = load_plant()
    loop = Loop(dut, quiet)
    plain = await dither_pass(dut, loop, quiet)

    # Again with a noisy comparator on its own seed
    noisy_plant = dataclasses.replace(quiet, noise_v=DITHER_NOISE_V, seed=DITHER_SEED)
    noisy = await dither_pass(dut, loop, noisy_plant)

    figures = {
        "dither_term_moves": plain["term_moves"], "dither_swing_moves": plain["swing_moves"],
        "dither_calibrated": plain["calibrated"], "dither_settled": plain["settled"],
        "dither_watch_us": DITHER_WATCH_US, "dither_sweep_moves": plain["sweep_moves"],
        "dither_plant_noise_mv": quiet.noise_v * 1e3,
        "dither_noise_mv": DITHER_NOISE_V * 1e3, "dither_noise_seed": DITHER_SEED,
        **{f"dither_noisy_{key}": figure for key, figure in noisy.items()},
    }
    save_figures("dither", figures)
    dut._log.info("dither %s", figures)
    assert plain["term_moves"] == plain["swing_moves"] == 0, \
        f"settled codes moved: {plain['term_moves']}, {plain['swing_moves']}"
    assert not any(plain["sweep_moves"]), f"moves while settled, by tenth of an LSB: {plain['sweep_moves']}"
    hunted = noisy["term_reversals"] + noisy["swing_reversals"] + sum(noisy["sweep_reversals"])
    assert hunted == 0, f"codes went back and forth with {DITHER_NOISE_V * 1e3:g} mV rms of noise: {noisy}"


# ------------------------------------------------------------------------------
# 9. Comparator select order (R8)
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=100, timeout_unit="us")
async def select_order(dut):
    loop = Loop(dut, load_plant())
    loop.keep_history = True
    await bring_up(dut, loop)
    await Timer(2, "us")
    history = loop.history

    expected = {STEP_IDLE: 0b001, STEP_TRIM: 0b001, STEP_TERM: 0b010, STEP_SWING: 0b100, STEP_FAIL: 0b001}
    wrong = [record for record in history if record[1] not in (0b001, 0b010, 0b100)]
    misplaced = [record for record in history if record[2] in expected and record[1] != expected[record[2]]]

    # Tracking: runs of exactly four of one select, then four of the other
    tracking = [record[1] for record in history if record[2] == STEP_TRACK]
    runs = []
    for select in tracking:
        if runs and runs[-1][0] == select:
            runs[-1][1] += 1
        else:
            runs.append([select, 1])
    inner = runs[:-1]
    alternating = all(a[0] != b[0] for a, b in zip(runs, runs[1:]))
    fours = all(length == 4 for _, length in inner) and runs[-1][1] <= 4
    order = []
    for record in history:
        if not order or order[-1] != record[2]:
            order.append(record[2])

    figures = {
        "comparisons": len(history), "not_one_hot": len(wrong), "wrong_select_for_step": len(misplaced),
        "tracking_runs": len(runs), "step_order": order, "tracking_starts_with_term": runs[0][0] == 0b010,
    }
    save_figures("select_order", figures)
    dut._log.info("select order %s", figures)
    assert not wrong and not misplaced
    assert order == [STEP_IDLE, STEP_TRIM, STEP_TERM, STEP_SWING, STEP_TRACK], order
    assert alternating and fours and runs[0][0] == 0b010


# ------------------------------------------------------------------------------
# 10. Presets, tap weights and overrides through the register port
# ------------------------------------------------------------------------------

def taps_word(main, post, pre):
    return main | post << 8 | pre << 12


def taps_out(dut):
    return value(dut.main), value(dut.post), value(dut.pre)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def presets(dut):
    loop = Loop(dut, load_plant())
    await bring_up(dut, loop)
    checks = {}

    # Reset values
    checks["reset_long"] = await read(dut, LONG) == taps_word(*LONG_RESET) and taps_out(dut) == LONG_RESET
    checks["reset_short"] = await read(dut, SHORT) == taps_word(*SHORT_RESET)
    checks["reset_taps"] = await read(dut, TAPS) == taps_word(32, 0, 0)
    checks["reset_band"] = await read(dut, BAND) == (2 << 4 | 1)
    checks["reset_timeout"] = await read(dut, TIMEOUT) == 16

    # Select the short preset, then the taps register
    await write(dut, CTRL, 1 << 2 | 1 << 1)
    await RisingEdge(dut.cmpck)
    checks["select_short"] = taps_out(dut) == SHORT_RESET
    await write(dut, TAPS, taps_word(30, 11, 5))
    await write(dut, CTRL, 2 << 2 | 1 << 1)
    await RisingEdge(dut.cmpck)
    checks["select_taps"] = taps_out(dut) == (30, 11, 5) and await read(dut, TAPS) == taps_word(30, 11, 5)

    # New presets, one of them over 48 units, which is refused
    await write(dut, LONG, taps_word(28, 15, 5))
    await write(dut, SHORT, taps_word(40, 10, 0))
    status = await read(dut, STATUS)
    checks["refused_flag"] = bool(status & 0x80)
    checks["refused_kept"] = await read(dut, SHORT) == taps_word(*SHORT_RESET)
    await write(dut, SHORT, taps_word(44, 4, 0))
    checks["accepted_flag"] = not (await read(dut, STATUS)) & 0x80
    await write(dut, CTRL, 0 << 2 | 1 << 1)
    await RisingEdge(dut.cmpck)
    checks["select_long"] = taps_out(dut) == (28, 15, 5)
    await write(dut, CTRL, 1 << 2 | 1 << 1)
    await RisingEdge(dut.cmpck)
    checks["select_short_new"] = taps_out(dut) == (44, 4, 0)
    checks["data_en_kept"] = value(dut.data_en) == 1

    # Code overrides, then release: tracking resumes from the forced code
    term, swing, _ = codes(dut)
    forced_term = term + 6 if term < 32 else term - 6
    forced_swing = swing + 20 if swing < 64 else swing - 20
    await write(dut, FORCE_TERM, 1 << 15 | forced_term)
    await write(dut, FORCE_SWING, 1 << 15 | forced_swing)
    await Timer(500, "ns")
    checks["forced"] = (codes(dut)[:2] == (forced_term, forced_swing)
                        and await read(dut, CODES) == (forced_swing << 8 | forced_term))
    await write(dut, FORCE_TERM, 0)
    await write(dut, FORCE_SWING, 0)
    await Timer(3, "us")
    checks["released"] = abs(value(dut.term) - term) <= 1 and abs(value(dut.swing) - swing) <= 1

    # Restart with the termination forced: its search is skipped
    await write(dut, FORCE_TERM, 1 << 15 | 25)
    await write(dut, CTRL, 1 | 1 << 1)
    finished = await settle(dut, 10.0)
    checks["restart_forced"] = finished is not None and value(dut.data_en) == 1 and value(dut.term) == 25
    await write(dut, FORCE_TERM, 0)

    failed = [name for name, ok in checks.items() if not ok]
    save_figures("presets", {"checks": len(checks), "failed": failed})
    dut._log.info("presets: %d checks, failed %s", len(checks), failed)
    assert not failed, failed


# ------------------------------------------------------------------------------
# 11. PRBS7 through the serializer and the 8:2 tree model
# ------------------------------------------------------------------------------

PRBS_CYCLES = 600


@cocotb.test(timeout_time=100, timeout_unit="us")
async def prbs(dut):
    Loop(dut, load_plant())
    await power_up(dut, 20.0)

    # The tree sends d[0] first and d[7] last in each ck2g cycle
    stream = []
    for _ in range(PRBS_CYCLES):
        await FallingEdge(dut.dut.ck2g)
        byte = value(dut.d)
        stream.extend((byte >> bit) & 1 for bit in range(8))

    start = stream.index(1) - 6
    reference = list(prbs7(len(stream) - start))
    idle_zero = not any(stream[:start])
    matched = stream[start:] == reference

    # External word source: a fixed word repeats, bit 0 first
    pattern = 0x9E3779B9
    dut.word.value = pattern
    dut.word_sel.value = 1
    for _ in range(16):
        await FallingEdge(dut.dut.ck2g)
    words = []
    for _ in range(64):
        await FallingEdge(dut.dut.ck2g)
        words.extend((value(dut.d) >> bit) & 1 for bit in range(8))
    expected = [(pattern >> bit) & 1 for bit in range(32)]
    external = any(all(words[offset + index] == expected[index % 32] for index in range(len(words) - 32))
                   for offset in range(0, 32, 8))
    dut.word_sel.value = 0

    figures = {"prbs_bits": len(stream) - start, "prbs_start_bit": start, "prbs_byte_aligned": start % 8 == 0,
               "prbs_matched": matched, "external_word": external}
    save_figures("prbs", figures)
    dut._log.info("prbs %s", figures)
    assert idle_zero and start % 8 == 0 and matched and external


# ------------------------------------------------------------------------------
# 12. Codes held at the drift points, with traffic
# ------------------------------------------------------------------------------

# One tracking round compares each code four times, one comparison a cycle
ROUND_CYCLES = 8
SETTLED_ROUNDS = 16
SETTLE_LIMIT_ROUNDS = 128
TERM_END = 63
SWING_END = 127


class CodeWatch:
    """Code span and the tracking comparison of the last code move."""

    def __init__(self, loop):
        self.dut = loop.dut
        self.comparisons = 0
        self.last_move = 0
        self.codes = (value(self.dut.term), value(self.dut.swing))
        self.term_span = [self.codes[0]] * 2
        self.swing_span = [self.codes[1]] * 2
        loop.watchers.append(self)

    def __call__(self, record):
        if record[2] != STEP_TRACK:
            return
        self.comparisons += 1
        now = (value(self.dut.term), value(self.dut.swing))
        if now != self.codes:
            self.last_move = self.comparisons
            self.codes = now
            for span, code in ((self.term_span, now[0]), (self.swing_span, now[1])):
                span[0], span[1] = min(span[0], code), max(span[1], code)


def glide(loop, target, vdd_nominal):
    """Move the plant in a straight line to `target`; the glide time in ns."""
    origin = (loop.temp, loop.vdd)
    start = now_ns()
    duration = glide_ns(origin, target, vdd_nominal)

    def profile(time):
        fraction = 1.0 if duration <= 0 else min(1.0, max(0.0, (time - start) / duration))
        return tuple(a + fraction * (b - a) for a, b in zip(origin, target))

    loop.profile = profile
    return duration


async def hold(dut, watch):
    """Tracking rounds at a fixed point until no code has moved for SETTLED_ROUNDS
    rounds: (settled, rounds from arrival to the last move)."""
    arrival = watch.comparisons
    for _ in range(SETTLE_LIMIT_ROUNDS * ROUND_CYCLES):
        await RisingEdge(dut.cmpck)
        await Timer(2, "ns")
        since = max(watch.last_move, arrival)
        if (watch.comparisons - since) // ROUND_CYCLES >= SETTLED_ROUNDS:
            return True, math.ceil((since - arrival) / ROUND_CYCLES)
    return False, SETTLE_LIMIT_ROUNDS


@cocotb.test(timeout_time=1000, timeout_unit="us")
async def drift(dut):
    plant = load_plant()
    loop = Loop(dut, plant)
    points = drift_points(plant)
    await bring_up(dut, loop)
    term, swing, _ = codes(dut)
    centre = await read(dut, TRIM)
    calibrated = {"term": term, "swing": swing, "trim": centre}

    prbs = PrbsMonitor(dut)
    data_falls = FallWatch(dut.data_en)
    watch = CodeWatch(loop)
    started = now_ns()

    # The supply and temperature glide at rates the loop follows one LSB a
    # round, so each code reaches its point from the side it drifts from and
    # may rest anywhere in its dead band; a jump is the supply_step case's.
    held = []
    for target in tour(points, (loop.temp, loop.vdd), plant.vdd_nominal):
        glide_time = glide(loop, target, plant.vdd_nominal)
        await Timer(math.ceil(glide_time) + ROUND_CYCLES * CKCAL_NS, "ns")
        settled, rounds = await hold(dut, watch)
        residual = comparator_residual(plant, centre, target[0])
        held.append({
            "temp": target[0], "vdd": target[1], "term": value(dut.term), "swing": value(dut.swing),
            "term_ideal": term_switch(plant, target[0], target[1], residual),
            "swing_ideal": swing_switch(plant, target[0], target[1], residual),
            "settled": settled, "settle_rounds": rounds, "glide_us": round(glide_time / 1000.0, 3),
        })
    prbs.stop()
    data_falls.stop()

    unsettled = [(point["temp"], point["vdd"]) for point in held if not point["settled"]]
    figures = {
        "drift_points": held,
        "drift_calibrated": calibrated,
        "drift_term_code_min": watch.term_span[0], "drift_term_code_max": watch.term_span[1],
        "drift_swing_code_min": watch.swing_span[0], "drift_swing_code_max": watch.swing_span[1],
        "drift_settle_rounds_max": max(point["settle_rounds"] for point in held),
        "drift_unsettled": len(unsettled),
        "drift_tour_us": (now_ns() - started) / 1000.0,
        "drift_prbs_words": prbs.words, "drift_prbs_errors": prbs.errors,
        "drift_data_en_falls": data_falls.count,
    }
    save_figures("drift", figures)
    dut._log.info("drift %s", figures)
    assert not unsettled, f"codes still moving after {SETTLE_LIMIT_ROUNDS} rounds at {unsettled}"
    assert 0 < watch.term_span[0] and watch.term_span[1] < TERM_END, f"termination code span {watch.term_span}"
    assert 0 < watch.swing_span[0] and watch.swing_span[1] < SWING_END, f"swing code span {watch.swing_span}"
    assert data_falls.count == 0 and prbs.errors == 0 and prbs.words > 0, "traffic stopped or broke during the drift"
