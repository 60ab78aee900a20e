# ==============================================================================
# zardo_env.py : plant loop, register port and monitors for the cocotb tests
# ==============================================================================

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, FallingEdge, Timer
from cocotb.utils import get_sim_time

from zardo.plant import RCAL, VMID_RATIO, VREF, Plant
from zardo.prbs import prbs7

# ------------------------------------------------------------------------------
# Register map and codes of the logic
# ------------------------------------------------------------------------------

CTRL, LONG, SHORT, TAPS, FORCE_TERM, FORCE_SWING, FORCE_TRIM, BAND, TIMEOUT, STATUS, CODES, TRIM = range(12)

STEP_IDLE, STEP_TRIM, STEP_TERM, STEP_SWING, STEP_TRACK, STEP_FAIL = range(6)
STEP_NAMES = {STEP_TRIM: "trim", STEP_TERM: "term", STEP_SWING: "swing"}

# {selcur, selterm, seltrim} to the plant's select names
SELECTS = {0b001: "trim", 0b010: "term", 0b100: "cur"}

# StrongARM and latch delay after the rising edge of cmpck. The logic takes
# cmpout on the falling edge, 4 ns after the rising one.
COMPARATOR_DELAY_NS = 1.0

WORD_BITS = 32


def now_ns():
    return get_sim_time("ns")


def load_plant():
    return Plant.load(os.environ["ZARDO_PLANT"])


def save_figures(name, figures):
    folder = os.environ.get("ZARDO_FIGURES")
    if folder:
        Path(folder, f"{name}.json").write_text(json.dumps(figures, indent=1) + "\n")


def value(signal):
    return int(signal.value)


# ------------------------------------------------------------------------------
# Comparator loop around the plant
# ------------------------------------------------------------------------------

class Loop:
    """Drives cmpout from the plant at every rising edge of cmpck."""

    def __init__(self, dut, plant, temp=None, vdd=None):
        self.dut = dut
        self.plant = plant
        self.temp = plant.temp if temp is None else temp
        self.vdd = plant.vdd_nominal if vdd is None else vdd
        self.profile = None       # callable(time_ns) -> (temp, vdd)
        self.stuck = None         # None, or the level of a stuck comparator
        self.watchers = []        # callables(record) at every comparison
        self.history = []
        self.keep_history = False
        self.bad_selects = 0
        self.comparisons = 0
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmpck)
            await Timer(COMPARATOR_DELAY_NS, "ns")
            time = now_ns()
            if self.profile is not None:
                self.temp, self.vdd = self.profile(time)

            select_bits = value(dut.seen_select)
            select = SELECTS.get(select_bits)
            term, swing, trim = value(dut.seen_term), value(dut.seen_swing), value(dut.seen_trim)
            if select is None:
                self.bad_selects += 1
                decision = False
            elif self.stuck is not None:
                decision = bool(self.stuck)
            else:
                decision = self.plant.compare(select, term, swing, trim, self.temp, self.vdd)
            dut.cmpout.value = int(decision)
            self.comparisons += 1

            record = (time, select_bits, value(dut.seen_step), term, swing, trim, decision)
            if self.keep_history:
                self.history.append(record)
            for watcher in self.watchers:
                watcher(record)

    # Output stage as the codes on the pins set it, at this moment's conditions
    def swing_vppd(self):
        return self.plant.swing_vppd(value(self.dut.term), value(self.dut.swing), self.temp, self.vdd)


# ------------------------------------------------------------------------------
# Plant switching points
# ------------------------------------------------------------------------------

def signed_trim(code):
    return -(code & 0x1F) if code & 0x20 else code & 0x1F


def comparator_residual(plant, trim, temp):
    """Offset left after the trim, in volts, as the comparator sees it."""
    from zardo.plant import T_CENTRE
    return plant.offset_v + plant.offset_t1 * (temp - T_CENTRE) - plant.trim_volts(trim)


def term_switch(plant, temp, vdd, residual=0.0):
    """Continuous termination code at which the comparator changes."""
    vmid = vdd * VMID_RATIO
    conductance = (vmid - residual) / (vdd - vmid + residual) / RCAL
    drift = plant.term_drift.factor(temp, vdd, plant.vdd_nominal)
    return conductance / (plant.term_slope * drift) - plant.term_offset


def swing_switch(plant, temp, vdd, residual=0.0):
    """Continuous swing code at which the comparator changes."""
    current = (VREF - residual) / (plant.mirror_ratio * RCAL)
    drift = plant.cur_drift.factor(temp, vdd, plant.vdd_nominal)
    return current / (plant.cur_slope * drift) - plant.cur_offset


# ------------------------------------------------------------------------------
# Drift points and the tour through them
# ------------------------------------------------------------------------------

# The temperature moves at the ramp case's rate, the supply 5% in 2 us
TEMP_RATE_C_PER_NS = 100.0 / 10000.0
SUPPLY_RATE_PER_NS = 0.05 / 2000.0


def drift_points(plant):
    """(temp, vdd) pairs from the JSON list in $ZARDO_POINTS, else the fit's
    nine points around the plant's own supply."""
    path = os.environ.get("ZARDO_POINTS")
    if not path:
        from zardo.fit import TEMPS, VDD_RATIOS
        return [(temp, round(plant.vdd_nominal * ratio, 6)) for temp in TEMPS for ratio in VDD_RATIOS]
    return read_points(Path(path).read_text())


def read_points(text):
    data = json.loads(text)
    if not isinstance(data, list) or not data:
        raise ValueError("drift points must be a non-empty list of [temp, vdd]")
    points = []
    for item in data:
        if not (isinstance(item, list) and len(item) == 2
                and all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in item)):
            raise ValueError(f"drift point {item!r} is not [temp, vdd]")
        temp, vdd = float(item[0]), float(item[1])
        if not (-55.0 <= temp <= 150.0 and 0.0 < vdd < 2.0):
            raise ValueError(f"drift point {item!r} is outside -55 to 150 C or 0 to 2 V")
        points.append((temp, vdd))
    return points


def glide_ns(start, end, vdd_nominal):
    """Time to move the plant from one (temp, vdd) to another at the tour's rates."""
    return max(abs(end[0] - start[0]) / TEMP_RATE_C_PER_NS,
               abs(end[1] - start[1]) / vdd_nominal / SUPPLY_RATE_PER_NS)


def tour(points, start, vdd_nominal):
    """The points in visiting order: always the nearest by glide time. On a
    tie a move of temperature or supply alone goes first (the smaller sum of
    the two glide times), then the earlier listed."""
    def distance(here, point):
        both = abs(point[0] - here[0]) / TEMP_RATE_C_PER_NS \
            + abs(point[1] - here[1]) / vdd_nominal / SUPPLY_RATE_PER_NS
        return round(glide_ns(here, point, vdd_nominal), 3), round(both, 3)

    left = list(points)
    order = []
    here = start
    while left:
        nearest = min(left, key=lambda point: distance(here, point))
        left.remove(nearest)
        order.append(nearest)
        here = nearest
    return order


# ------------------------------------------------------------------------------
# Reset, register port, bring-up
# ------------------------------------------------------------------------------

async def power_up(dut, reset_ns=100.0):
    dut.rst_n.value = 0
    await Timer(reset_ns, "ns")
    dut.rst_n.value = 1


async def write(dut, address, data):
    await FallingEdge(dut.cmpck)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.cmpck)
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.cmpck)
    dut.reg_addr.value = address
    await FallingEdge(dut.cmpck)
    return value(dut.reg_rdata)


async def settle(dut, limit_us=20.0):
    """Wait for data enabled or a failure; the time in ns, or None at the limit."""
    if value(dut.data_en) or value(dut.cal_fail):
        return now_ns()
    trigger = await First(RisingEdge(dut.data_en), RisingEdge(dut.cal_fail), Timer(limit_us, "us"))
    if isinstance(trigger, Timer):
        return None
    await Timer(1, "ns")
    return now_ns()


# ------------------------------------------------------------------------------
# Data monitors
# ------------------------------------------------------------------------------

class PrbsMonitor:
    """Checks each 32-bit stretch of the serial stream against PRBS7, in order."""

    def __init__(self, dut):
        self.dut = dut
        self.pattern = list(prbs7(127 + WORD_BITS))
        self.phase = None
        self.words = 0
        self.errors = 0
        self.running = True
        cocotb.start_soon(self._run())

    def _find_phase(self, bits):
        for phase in range(127):
            if self.pattern[phase:phase + WORD_BITS] == bits:
                return phase
        return None

    async def _run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.ckword)
            await ReadOnly()
            chunk = dut.sent.value
            if not chunk.is_resolvable:
                continue
            chunk = int(chunk)
            bits = [(chunk >> index) & 1 for index in range(WORD_BITS)]
            if self.phase is None:
                if any(bits):
                    self.phase = self._find_phase(bits)
                    if self.phase is None:
                        self.errors += 1
                continue
            self.phase = (self.phase + WORD_BITS) % 127
            self.words += 1
            if self.pattern[self.phase:self.phase + WORD_BITS] != bits:
                self.errors += 1
                self.phase = self._find_phase(bits)

    def stop(self):
        self.running = False


class FallWatch:
    """Counts falling edges of a signal."""

    def __init__(self, signal):
        self.signal = signal
        self.count = 0
        self.running = True
        cocotb.start_soon(self._run())

    async def _run(self):
        while self.running:
            await FallingEdge(self.signal)
            self.count += 1

    def stop(self):
        self.running = False
