# ==============================================================================
# link.py : driver, channel and far end, bit by bit
# ==============================================================================
"""Link model of the slice: a linear driver into a channel and the far end.

Each side of the output stage is a current source at its pad, with the
termination r_side and a TX node capacitance of its own. The channel is its
ABCD matrix from channel.py, and the far end is c_far to ground and 50 ohm
to VTT on each side. One side's far-end voltage per ampere drawn at its pad
is

    Z(f; c) = 1 / (Y_tx (A + B Y_far) + C + D Y_far),
    Y_tx = 1 / r_side + j w c,     Y_far = 1 / 50 + j w c_far.

The stage's pads do not settle alike in both directions: the pairs that
turn on as a pad falls run near triode at its low level and hang their
common source on it. Every tap step steers current from one side to the
other, so one side falls and the other rises, and the differential far end
holds the mean of the two sides' responses:

    Z(f) = (Z(f; c_tx) + Z(f; c_tx_rise)) / 2,

c_tx for a falling pad and c_tx_rise for a rising one, each fitted so that
the model's pad (pad_step) has the 20-80% time of the stage's own pad in
that direction. With one capacitance on both sides this is the single-side
model. The far-end differential voltage is Z(f) times the signed current

    I[n] = unit * (main b[n] - s post b[n-1] - s pre b[n+1]),   b = +1 or -1,

with unit and s (side_unit_ratio, the post and pre unit over the main
unit) fitted at the preset's own levels, and its edges are Gaussian with
the measured 20-80% time. One UI of unit current gives the pulse response
h(t), and the waveform is the sum of I[n] h(t - n UI) over the bits, which
numba's loop adds up. A bit sequence is taken as one period of a repeating
pattern, as the lane's PRBS7 is.

Errors are estimated at the far-end slicer against a stated budget
(stated_budget). Its deterministic terms move edges: the bench clock's duty
error d makes the bits of one clock phase d shorter and the other's d
longer, each centred on its nominal UI, so every edge moves by d/2, and the
pre and post taps switch tap_skew before or after main. The pulse of bit n
is then the response to

    I_tap[n] rect((t - n UI - UI/2 - tau_tap) / w_n),   w_n = UI -+ d,

summed over the taps. Its random terms are Gaussian, and at a sampling
phase bit n's sample v and slope s give

    P_n(y) = Q(b_n (v - y) / sigma_n),   sigma_n^2 = noise^2 + (s rj)^2

for a slicer at y. The rate is the mean of P_n over the bits, and the eye at
a rate is the span of y (height, at the best phase) and of phase at y = 0
(width) where the rate stays below it, the worse of both clock phases and
both signs of the skew. They are estimates from a linear model, not counted
errors.
"""

import argparse
import math
import sys
import time
from dataclasses import asdict, dataclass, replace
from typing import NamedTuple

import numpy as np
from numba import njit
from scipy import signal
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp, ndtri_exp

from . import channel as channels
from . import measure, prbs, timing

BIT_RATE   = 16e9
UI         = 1 / BIT_RATE
STEP       = UI / 40             # 0.65 and 0.45 UI windows are whole steps
FAR_OHM    = 50.0                # far-end termination, each side to VTT
PAD_F      = 150e-15             # pad capacitance before cscale
PAD_SPAN   = 1e-9                # pad steps are drawn this far past the edge

# Levels of a pad edge, from its 50% crossing, and the TX nodes searched
EDGE_BEFORE = (-100e-12, -80e-12)
EDGE_AFTER  = (280e-12, 300e-12)
FIT_RANGE   = (10e-15, 1e-12)

# 20-80% time of a Gaussian step, in standard deviations
EDGE_SIGMAS = 2 * 0.8416212335729143

# Pulse responses are computed over this span and kept where they exceed
# PULSE_FLOOR of their peak. The long channel's skin-effect tail falls
# below it within about 3 ns.
PULSE_SPAN  = 32e-9
PULSE_FLOOR = 1e-4

# The main DAC's 6-bit code reaches past 32 units. With the taps at zero it
# runs 32, and a preset may add units on top, up to 48 in all (design review R5).
MAX_UNITS = {"main": 48, "post": 15, "pre": 7}
MAX_TOTAL = 48
MIN_MAIN  = 16


# ------------------------------------------------------------------------------
# Driver and presets
# ------------------------------------------------------------------------------

class Preset(NamedTuple):
    main: int
    post: int
    pre: int

    @classmethod
    def of(cls, value):
        """A checked preset from a Preset, a (main, post, pre) tuple or a dict."""
        if isinstance(value, dict):
            missing = {"main", "post", "pre"} - set(value)
            if missing:
                raise ValueError(f"preset lacks {sorted(missing)}")
            value = (value["main"], value["post"], value["pre"])
        if len(value) != 3:
            raise ValueError(f"preset needs main, post and pre, got {value!r}")
        preset = cls(*value)
        for name, units in preset._asdict().items():
            if isinstance(units, (bool, np.bool_)) or not isinstance(units, (int, np.integer)):
                raise ValueError(f"preset {name} must be an integer, got {units!r}")
            if not 0 <= units <= MAX_UNITS[name]:
                raise ValueError(f"preset {name} = {units} is outside 0..{MAX_UNITS[name]}")
        if preset.main < MIN_MAIN:
            raise ValueError(f"preset main = {preset.main} is below {MIN_MAIN}")
        if sum(preset) > MAX_TOTAL:
            raise ValueError(f"preset {tuple(preset)} holds {sum(preset)} units, above {MAX_TOTAL}")
        return cls(*(int(units) for units in preset))

    def __str__(self):
        return f"main {self.main}, post {self.post}, pre {self.pre}"


@dataclass(frozen=True)
class Driver:
    unit_current_a: float     # one main unit at the preset's levels
    r_side_ohm: float         # small-signal resistance of one side at its pad
    c_tx_f: float             # TX node of a falling side, whose pairs turn on: pad, wire and the stage's own
    edge_s: float             # 20-80% of the tap current step
    c_far_f: float = PAD_F    # far-end pad, each side
    side_unit_ratio: float = 1.0   # post and pre unit over main unit at the preset's levels
    corner: str = ""
    c_tx_rise_f: float = None # TX node of a rising side, whose pairs turn off; None: as c_tx_f

    def __post_init__(self):
        if self.c_tx_rise_f is None:
            object.__setattr__(self, "c_tx_rise_f", self.c_tx_f)
        for name in ("unit_current_a", "r_side_ohm", "c_tx_f", "c_tx_rise_f", "edge_s", "c_far_f", "side_unit_ratio"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise ValueError(f"driver: {name} must be a finite number, got {value!r}")
            positive = name in ("unit_current_a", "r_side_ohm", "side_unit_ratio")
            if value < 0 or (positive and value == 0):
                raise ValueError(f"driver: {name} must be {'positive' if positive else 'at least 0'}, got {value}")

    @classmethod
    def from_runs(cls, figures, edge_s, c_fall, c_rise, cscale, preset, corner="", channel_name="long"):
        """The driver at one preset from its block run (link_driver deck).

        The deck holds the stage at the preset's codes in four data states:
        a run, where post and pre steer against main, and an edge, where
        every tap steers to one side, each with the bit at 1 and at 0. The
        far-end differential steps of the run and the edge states are
        2 Z_dc unit (main -+ s (post + pre)), with Z_dc the model's own dc
        transimpedance, which gives the unit current and the side ratio s
        at the preset's own levels. r_side is the mean of the pads'
        low-frequency resistance, and c_fall and c_rise are the TX node
        capacitances fitted to the pads' own edges (fitted_capacitance).
        """
        preset = Preset.of(preset)
        needed = ["r_side_ohm"] + [f"{state}{bit}_rx{side}" for state in ("run", "edge") for bit in (0, 1)
                                   for side in "pn"]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise ValueError(f"driver runs lack {missing}")
        for name in needed:
            if not math.isfinite(figures[name]):
                raise ValueError(f"driver runs: {name} is not finite")

        steps = {}
        for state in ("run", "edge"):
            steps[state] = ((figures[f"{state}1_rxp"] - figures[f"{state}1_rxn"])
                            - (figures[f"{state}0_rxp"] - figures[f"{state}0_rxn"]))
            if steps[state] <= 0:
                raise ValueError(f"driver runs: the far-end {state} step of {steps[state] * 1e3:.4g} mV "
                                 f"has the wrong sign")
        side_units = preset.post + preset.pre
        if side_units == 0 and abs(steps["edge"] - steps["run"]) > 1e-3 * steps["edge"]:
            raise ValueError("driver runs: with post and pre at zero the run and edge steps must agree")
        if side_units and steps["edge"] <= steps["run"]:
            raise ValueError("driver runs: post and pre do not lift the edge step above the run step")

        probe = cls(1.0, figures["r_side_ohm"], c_fall, edge_s, PAD_F * cscale, corner=corner, c_tx_rise_f=c_rise)
        dc = transimpedance(probe, channel_name, np.array([0.0])).real[0]
        unit = (steps["edge"] + steps["run"]) / (4 * dc * preset.main)
        side = (steps["edge"] - steps["run"]) / (4 * dc * unit * side_units) if side_units else 1.0
        return replace(probe, unit_current_a=float(unit), side_unit_ratio=float(side))

    def as_dict(self):
        return asdict(self)


def _samples_per_ui(step):
    step = float(step)
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"step must be a positive time, got {step}")
    samples = round(UI / step)
    if samples < 4 or abs(samples * step - UI) > 1e-9 * UI:
        raise ValueError(f"step {step:.6g} s must divide the UI ({UI:.6g} s) at least 4 times")
    if samples % 2:
        raise ValueError(f"step {step:.6g} s gives {samples} samples a UI; an even count is needed")
    return samples


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError("bits: needs a 1-D array of at least 2 bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.int8)


# ------------------------------------------------------------------------------
# Channel with driver and far end
# ------------------------------------------------------------------------------

def side_transimpedance(driver, which, f, c_tx):
    """One side's far-end voltage per ampere drawn from its pad, with the TX node c_tx."""
    (a, b), (c, d) = channels.abcd(channels.lookup(which), f)
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    y_tx = 1 / driver.r_side_ohm + 1j * omega * c_tx
    y_far = 1 / FAR_OHM + 1j * omega * driver.c_far_f
    return 1 / (y_tx * (a + b * y_far) + c + d * y_far)


def transimpedance(driver, which, f):
    """Far-end differential voltage per ampere steered: the mean of a falling
    and a rising side's transimpedance."""
    return (side_transimpedance(driver, which, f, driver.c_tx_f)
            + side_transimpedance(driver, which, f, driver.c_tx_rise_f)) / 2


def pad_step(driver, which, c_tx, step=0.25e-12, span=PAD_SPAN):
    """(t, v): one side's pad voltage for 1 A drawn from it with the driver's
    edge, centred on t = 0, with the TX node c_tx and the channel and far
    end behind the pad."""
    size = 1 << int(math.ceil(math.log2(4 * span / step)))
    f = np.fft.rfftfreq(size, step)
    (a, b), (c, d) = channels.abcd(channels.lookup(which), f)
    omega = 2 * np.pi * f
    y_far = 1 / FAR_OHM + 1j * omega * driver.c_far_f
    y_pad = 1 / driver.r_side_ohm + 1j * omega * c_tx + (c + d * y_far) / (a + b * y_far)
    impulse = np.fft.irfft(edge_filter(driver, f) / y_pad, size) / step

    # The Gaussian edge is centred on zero, so its leading half wraps to the
    # end of the span: the step is summed from a quarter of the span before zero.
    lead = size // 4
    stepped = -np.cumsum(np.roll(impulse, lead)) * step
    t = (np.arange(size) - lead) * step
    keep = t <= span
    return t[keep], stepped[keep]


def pad_edge_time(t, v, first, last):
    """20-80% time of the one edge of a pad waveform in [first, last]. Its
    levels are the means over EDGE_BEFORE and EDGE_AFTER from its first
    50% crossing, so that a slow settling far from the edge counts alike
    in the stage's waveform and the model's."""
    t, v = measure.checked_waveform(t, v, "pad")
    inside = (t >= first) & (t <= last)
    if inside.sum() < 4:
        raise ValueError(f"pad waveform holds no samples from {first:.4g} s to {last:.4g} s")
    ends = v[inside][[0, -1]]
    swing = abs(ends[1] - ends[0])
    if swing == 0 or swing < 0.5 * np.ptp(v[inside]):
        raise ValueError(f"the pad makes no single edge from {first:.4g} s to {last:.4g} s")
    middle = timing.all_crossings(t[inside], v[inside], ends.mean())
    if middle[0] + EDGE_BEFORE[0] < first or middle[0] + EDGE_AFTER[1] > last:
        raise ValueError(f"the pad's edge at {middle[0]:.4g} s has its levels outside {first:.4g} to {last:.4g} s")
    levels = []
    for start, stop in (EDGE_BEFORE, EDGE_AFTER):
        window = (t >= middle[0] + start) & (t <= middle[0] + stop)
        if window.sum() < 2:
            raise ValueError("the pad waveform holds too few samples at the edge's levels")
        levels.append(float(np.mean(v[window])))
    if abs(levels[1] - levels[0]) < 1e-6 * max(abs(levels[0]), abs(levels[1]), 1e-30):
        raise ValueError("the pad's edge has no swing")
    share = (v - levels[0]) / (levels[1] - levels[0])
    near = (t >= middle[0] + EDGE_BEFORE[0]) & (t <= middle[0] + EDGE_AFTER[1])
    return timing.rise_time(t[near], share[near] - 0.5, 1.0, UI)


def fitted_capacitance(driver, which, edge_time):
    """The TX node capacitance whose pad, in pad_step, shows this 20-80% time."""
    if not (math.isfinite(edge_time) and edge_time > 0):
        raise ValueError(f"pad edge time must be a positive time, got {edge_time}")

    def excess(c_tx):
        t, v = pad_step(driver, which, c_tx)
        return pad_edge_time(t, v, t[0], t[-1]) - edge_time

    low, high = FIT_RANGE
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError(f"no TX node from {low * 1e15:.0f} to {high * 1e15:.0f} fF gives a "
                         f"{edge_time * 1e12:.3g} ps pad edge")
    return float(brentq(excess, low, high, xtol=1e-19))


def edge_capacitance(driver, which, edge_time):
    """(c_tx, floored): the TX node fitted to a pad edge, or the bottom of
    FIT_RANGE with floored True where the pad moves as fast as the driver's
    own edge allows. The stage's gate-drain charge can make a pad fall that
    fast, which no positive capacitance behind the tap current reproduces."""
    t, v = pad_step(driver, which, FIT_RANGE[0])
    if math.isfinite(edge_time) and 0 < edge_time <= pad_edge_time(t, v, t[0], t[-1]):
        return FIT_RANGE[0], True
    return fitted_capacitance(driver, which, edge_time), False


def edge_filter(driver, f):
    sigma = driver.edge_s / EDGE_SIGMAS
    return np.exp(-0.5 * (2 * np.pi * np.asarray(f) * sigma) ** 2)


class Pulse(NamedTuple):
    samples: np.ndarray   # V for one UI of 1 A, from `first` on
    first: int            # index of samples[0] after the pulse starts
    step: float           # s

    @property
    def peak_time(self):
        return (self.first + int(np.argmax(self.samples))) * self.step


def pulse_response(driver, which, step=STEP):
    """Far-end differential voltage for one UI of 1 A steered at the pads."""
    _samples_per_ui(step)
    size = 1 << int(math.ceil(math.log2(PULSE_SPAN / step)))
    f = np.fft.rfftfreq(size, step)

    # One UI of current, its continuous spectrum sampled
    current = UI * np.sinc(f * UI) * np.exp(-1j * np.pi * f * UI)
    response = np.fft.irfft(current * edge_filter(driver, f) * transimpedance(driver, which, f), size) / step

    # Kept where it exceeds the floor. The Gaussian edge is not causal and
    # wraps a vanishing pre-echo to the end of the span, so only the first
    # three quarters are searched.
    usable = response[: 3 * size // 4]
    above = np.flatnonzero(np.abs(usable) >= PULSE_FLOOR * np.abs(usable).max())
    first, last = int(above[0]), int(above[-1])
    return Pulse(usable[first:last + 1].copy(), first, step)


# ------------------------------------------------------------------------------
# Bit-by-bit loop
# ------------------------------------------------------------------------------

@njit
def bit_loop(bits, main, post, pre, unit, pulse, first, samples_per_ui):
    """Far-end waveform of one period of bits, sample k at k * UI / samples_per_ui."""
    count = bits.size
    size = count * samples_per_ui
    wave = np.zeros(size)
    for n in range(count):
        now = 2.0 * bits[n] - 1.0
        before = 2.0 * bits[n - 1] - 1.0
        after = 2.0 * bits[(n + 1) % count] - 1.0
        current = unit * (main * now - post * before - pre * after)
        start = (n * samples_per_ui + first) % size

        # Contiguous part first, so that it vectorises, then the wrap
        straight = min(pulse.size, size - start)
        for k in range(straight):
            wave[start + k] += current * pulse[k]
        for k in range(straight, pulse.size):
            wave[(start + k) % size] += current * pulse[k]
    return wave


def _waveform(driver, pulse, bits, preset, samples):
    side = driver.side_unit_ratio
    return bit_loop(bits, float(preset.main), preset.post * side, preset.pre * side, driver.unit_current_a,
                    pulse.samples, pulse.first, samples)


def far_end(driver, which, preset, bits, step=STEP):
    """(t, v): the far-end differential waveform over one period of bits, steady state."""
    preset = Preset.of(preset)
    bits = _bits(bits)
    samples = _samples_per_ui(step)
    pulse = pulse_response(driver, which, step)
    wave = _waveform(driver, pulse, bits, preset, samples)
    return np.arange(wave.size) * step, wave


# ------------------------------------------------------------------------------
# Eyes
# ------------------------------------------------------------------------------

def _aligned(wave, pulse, samples, fine=1):
    """The periodic waveform turned so that each UI holds its own bit's cursor
    at mid-UI, with one UI repeated before and after, and its times. fine
    above 1 takes the waveform that many times more finely, which is exact
    for a periodic one whose edges are well below the sampling rate."""
    step = pulse.step
    if fine > 1:
        wave = signal.resample(wave, wave.size * fine)
        step, samples = step / fine, samples * fine
    shift = int(round(pulse.peak_time / step)) - samples // 2
    turned = np.roll(wave, -shift)
    extended = np.concatenate([turned[-samples:], turned, turned[:samples + 1]])
    t = (np.arange(extended.size) - samples) * step
    return t, extended


def _eye_of_wave(wave, pulse, bits, window_ui):
    samples = round(UI / pulse.step)
    t, v = _aligned(wave, pulse, samples)
    return measure.eye(t, v, UI, 0.0, bits.size * UI, window_ui, bits)


def eye(driver, which, preset, bits, window_ui, step=STEP):
    """measure.Eye of the far-end waveform, its phase from the start of each UI
    whose centre is the cursor's peak."""
    preset = Preset.of(preset)
    bits = _bits(bits)
    samples = _samples_per_ui(step)
    pulse = pulse_response(driver, which, step)
    wave = _waveform(driver, pulse, bits, preset, samples)
    return _eye_of_wave(wave, pulse, bits, window_ui)


def eye_height(driver, which, preset, bits, window_ui, step=STEP):
    """The smallest opening held across window_ui at the best phase, V (zardo.measure.eye)."""
    return eye(driver, which, preset, bits, window_ui, step).height


def eye_frame(driver, which, preset, bits, step=STEP):
    """(t, v): the far-end waveform in the frame of eye() and bathtub(), where
    UI k runs from k UI and holds its bit's cursor at mid-UI, with one UI more
    at each end."""
    preset = Preset.of(preset)
    bits = _bits(bits)
    samples = _samples_per_ui(step)
    pulse = pulse_response(driver, which, step)
    return _aligned(_waveform(driver, pulse, bits, preset, samples), pulse, samples)


def _first_sample(first_ui, samples):
    if not math.isfinite(first_ui):
        raise ValueError(f"first_ui must be finite, got {first_ui}")
    shift = round(first_ui * samples)
    if not (abs(shift - first_ui * samples) < 1e-6 and -samples < shift < samples):
        raise ValueError(f"first_ui must be a whole number of steps above -1 and below 1 UI, got {first_ui}")
    return shift


def eye_openings(driver, which, preset, bits, first_ui=0.0, step=STEP):
    """(phase, opening in V) across one UI from first_ui UI in the frame of
    bathtub(), with no noise or jitter (zardo.measure.eye_openings). Every
    phase is read against its own UI's bit."""
    samples = _samples_per_ui(step)
    first = _first_sample(first_ui, samples)
    t, v = eye_frame(driver, which, preset, bits, step)
    return ((first + np.arange(samples)) * step,
            measure.eye_openings(t, v, UI, first * step, _bits(bits), np.arange(samples) * step))


def short_bound(driver, window_ui=0.65, units=MAX_TOTAL, which="short", step=STEP):
    """Eye of the alternating pattern with every unit on: no preset opens more.

    Whatever the taps, 1010... gives main b[n] - post b[n-1] - pre b[n+1] =
    (main + post + pre) b[n], the full peak swing, and every other pattern
    holds less at the edges of its window.
    """
    if isinstance(units, bool) or not isinstance(units, (int, np.integer)) or not 1 <= units <= MAX_TOTAL:
        raise ValueError(f"units must be 1..{MAX_TOTAL}, got {units!r}")
    samples = _samples_per_ui(step)
    pulse = pulse_response(driver, which, step)
    bits = np.array([1, 0], dtype=np.int8)
    wave = bit_loop(bits, float(units), 0.0, 0.0, driver.unit_current_a, pulse.samples, pulse.first, samples)
    return _eye_of_wave(wave, pulse, bits, window_ui).height


# ------------------------------------------------------------------------------
# Jitter and noise budget
# ------------------------------------------------------------------------------

CLOCK_PERIOD    = 2 * UI          # half-rate bench clock, 8 GHz
DUTY_ERROR      = 0.01            # bench clock, 50 +/- 1%
RJ_CLOCK        = 0.3e-12         # bench clock source, rms
RJ_PATH         = 0.1e-12         # clock buffer, muxes and output stage, rms
NOISE_RECEIVER  = 1.0e-3          # far-end receiver, input-referred rms
TARGET_RATE     = 1e-12
RATE_FINE       = 4               # eye at a rate on a grid of UI/160
DETERMINISTIC   = ("duty_edge", "tap_skew")


class Term(NamedTuple):
    name: str
    value: float        # s or V: rms when random, a displacement when deterministic
    unit: str           # "s" or "V"
    random: bool
    source: str


def _term(*fields):
    if len(fields) != len(Term._fields):
        raise ValueError(f"budget: a term needs {', '.join(Term._fields)}, got {fields!r}")
    name, value, unit, random, source = fields
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise ValueError(f"budget: {name} must be a finite number, got {value!r}")
    if value < 0:
        raise ValueError(f"budget: {name} must be at least 0, got {value}")
    if unit not in ("s", "V"):
        raise ValueError(f"budget: {name} has unit {unit!r}, not s or V")
    return Term(name, float(value), unit, random, source)


@dataclass(frozen=True)
class Budget:
    """Jitter and noise at the far-end slicer. The random terms add in
    power, and the deterministic ones are edge displacements."""
    terms: tuple

    def __post_init__(self):
        checked = tuple(_term(*term) for term in self.terms)
        names = [term.name for term in checked]
        if len(set(names)) != len(names):
            raise ValueError(f"budget: a term is named twice in {names}")
        object.__setattr__(self, "terms", checked)
        for term in checked:
            if not term.random and (term.name not in DETERMINISTIC or term.unit != "s"):
                raise ValueError(f"budget: {term.name} is no deterministic edge term ({', '.join(DETERMINISTIC)})")
        if self.noise_rms == 0:
            raise ValueError("budget: the noise at the slicer must be above 0")

    def _rss(self, unit):
        return math.sqrt(sum(term.value ** 2 for term in self.terms if term.random and term.unit == unit))

    def _fixed(self, name):
        return sum(term.value for term in self.terms if term.name == name and not term.random)

    @property
    def rj_rms(self):
        return self._rss("s")

    @property
    def noise_rms(self):
        return self._rss("V")

    @property
    def duty_edge(self):
        """Width error of every bit, shorter on one clock phase and longer on the other."""
        return self._fixed("duty_edge")

    @property
    def tap_skew(self):
        return self._fixed("tap_skew")


def stated_budget(tap_skew_s, transmitter_noise_v):
    """The budget at a corner: the lane's tap skew and the far-end noise of
    the output stage, channel and terminations in its .noise run, with the
    stated terms."""
    return Budget((
        ("rj_clock", RJ_CLOCK, "s", True,
         "assumed, an LC PLL's random jitter at 8 GHz, outside the slice"),
        ("rj_path", RJ_PATH, "s", True,
         "assumed, the CML clock buffer, muxes and output stage"),
        ("duty_edge", DUTY_ERROR * CLOCK_PERIOD, "s", False,
         "bench clock at 50 +/- 1% duty, every other bit short"),
        ("tap_skew", tap_skew_s, "s", False,
         "tap_skew_ps, the lane's own at the corner"),
        ("noise_transmitter", transmitter_noise_v, "V", True,
         ".noise of the output stage, channel and terminations"),
        ("noise_receiver", NOISE_RECEIVER, "V", True,
         "assumed, the far-end receiver, outside the slice"),
    ))


# ------------------------------------------------------------------------------
# Deterministic edges
# ------------------------------------------------------------------------------

@njit
def current_loop(currents, pulse, first, samples_per_ui):
    """Far-end waveform of one period, each UI's own current into one pulse shape."""
    count = currents.size
    size = count * samples_per_ui
    wave = np.zeros(size)
    for n in range(count):
        current = currents[n]
        if current == 0.0:
            continue
        start = (n * samples_per_ui + first) % size
        straight = min(pulse.size, size - start)
        for k in range(straight):
            wave[start + k] += current * pulse[k]
        for k in range(straight, pulse.size):
            wave[(start + k) % size] += current * pulse[k]
    return wave


def shaped_pulses(driver, which, shapes, step=STEP):
    """Pulses of one bit of 1 A, each (width, delay) of shapes a rectangle of
    that width centred delay after the nominal UI's centre, trimmed alike."""
    _samples_per_ui(step)
    size = 1 << int(math.ceil(math.log2(PULSE_SPAN / step)))
    f = np.fft.rfftfreq(size, step)
    path = edge_filter(driver, f) * transimpedance(driver, which, f)
    responses = []
    for width, delay in shapes:
        current = width * np.sinc(f * width) * np.exp(-1j * np.pi * f * UI) * np.exp(-2j * np.pi * f * delay)
        responses.append(np.fft.irfft(current * path, size)[: 3 * size // 4] / step)
    responses = np.array(responses)
    above = np.flatnonzero((np.abs(responses) >= PULSE_FLOOR * np.abs(responses).max()).any(axis=0))
    first, last = int(above[0]), int(above[-1])
    return [Pulse(response[first:last + 1].copy(), first, step) for response in responses]


def displaced_frames(driver, which, preset, bits, budget, step=STEP, fine=1):
    """(bits, [(t, v)]): the far-end waveform in the frame of eye_frame(),
    once for each placement of the deterministic terms. Both clock phases
    take the short bit in turn, and the side taps are late and early by
    the skew. An odd period is taken twice, so that each bit meets both
    clock phases. fine divides the frame's step (see _aligned)."""
    preset = Preset.of(preset)
    bits = _bits(bits)
    if bits.size % 2:
        bits = np.concatenate([bits, bits])
    samples = _samples_per_ui(step)
    duty, skew = budget.duty_edge, budget.tap_skew
    if duty >= UI / 2 or skew >= UI / 2:
        raise ValueError(f"budget: a duty edge of {duty * 1e12:.3g} ps or a skew of {skew * 1e12:.3g} ps "
                         f"is beyond half a UI")
    level = 2.0 * bits - 1.0
    unit, side = driver.unit_current_a, driver.side_unit_ratio
    main = unit * preset.main * level
    sides = -unit * side * (preset.post * np.roll(level, 1) + preset.pre * np.roll(level, -1))
    nominal = pulse_response(driver, which, step)
    even = np.arange(bits.size) % 2 == 0

    frames = []
    for short_phase in ((True, False) if duty else (True,)):
        for sign in ((1.0, -1.0) if skew and sides.any() else (0.0,)):
            widths = (UI - duty, UI + duty) if short_phase else (UI + duty, UI - duty)
            pulses = shaped_pulses(driver, which, [(widths[0], 0.0), (widths[0], sign * skew),
                                                   (widths[1], 0.0), (widths[1], sign * skew)], step)
            wave = np.zeros(bits.size * samples)
            for mask, (main_pulse, side_pulse) in ((even, pulses[:2]), (~even, pulses[2:])):
                wave += current_loop(np.where(mask, main, 0.0), main_pulse.samples, main_pulse.first, samples)
                wave += current_loop(np.where(mask, sides, 0.0), side_pulse.samples, side_pulse.first, samples)
            frames.append(_aligned(wave, nominal, samples, fine))
    return bits, frames


# ------------------------------------------------------------------------------
# Bathtub and eye at a rate
# ------------------------------------------------------------------------------

def phase_samples(v, bits, first, step=STEP):
    """(values, slopes), each bits x phases: every UI of a frame from
    eye_frame() sampled across one UI from `first` steps."""
    samples = _samples_per_ui(step)
    slope = np.gradient(v, step)
    body = slice(samples + first, samples + first + bits.size * samples)
    if v.size < body.stop:
        raise ValueError("the frame ends before its last UI")
    return v[body].reshape(bits.size, samples), slope[body].reshape(bits.size, samples)


def log10_rate(values, slopes, bits, rj_rms, noise_rms, threshold=0.0):
    """log10 of the mean error probability over the bits at each phase, for a
    slicer at threshold (V, one a phase or one for all)."""
    for name, value in (("rj_rms", rj_rms), ("noise_rms", noise_rms)):
        if isinstance(value, bool) or not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be a finite time or voltage at least 0, got {value}")
    if noise_rms == 0:
        raise ValueError("the estimate needs noise at the slicer above 0")
    bits = _bits(bits)
    values, slopes = np.asarray(values, dtype=float), np.asarray(slopes, dtype=float)
    if values.ndim != 2 or values.shape != slopes.shape or values.shape[0] != bits.size:
        raise ValueError(f"values and slopes must be {bits.size} bits x phases, got {values.shape} and {slopes.shape}")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(slopes))):
        raise ValueError("values or slopes hold NaN or infinity")
    sign = np.where(bits == 1, 1.0, -1.0)[:, None]
    sigma = np.sqrt(noise_rms ** 2 + (slopes * rj_rms) ** 2)
    log_error = log_ndtr(-sign * (values - threshold) / sigma)
    return (logsumexp(log_error, axis=0) - math.log(bits.size)) / math.log(10)


def rate_heights(values, slopes, bits, rj_rms, noise_rms, rate=TARGET_RATE):
    """The span of slicer levels (V) at each phase whose error rate stays at
    or below rate, 0 where none does."""
    if not (math.isfinite(rate) and 0 < rate < 0.5):
        raise ValueError(f"rate must lie between 0 and 0.5, got {rate}")
    bits = _bits(bits)
    values, slopes = np.asarray(values, dtype=float), np.asarray(slopes, dtype=float)
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("bits: needs both '1' and '0' bits")
    one_low, zero_high = ones.min(axis=0), zeros.max(axis=0)
    level = math.log10(rate)

    def excess(threshold):
        return log10_rate(values, slopes, bits, rj_rms, noise_rms, threshold) - level

    # Best level of each phase on a coarse grid between the noiseless levels
    heights = np.zeros(values.shape[1])
    open_ = one_low > zero_high
    if not open_.any():
        return heights
    grid = zero_high + (one_low - zero_high) * np.linspace(0, 1, 65)[:, None]
    trials = np.array([excess(row) for row in grid])
    best = grid[np.argmin(trials, axis=0), np.arange(values.shape[1])]
    open_ &= trials.min(axis=0) <= 0

    # Bisection out to each edge, where a noiseless bit sits on the slicer
    edges = []
    for outside in (one_low, zero_high):
        inside, far = best.copy(), outside.copy()
        for _ in range(60):
            middle = (inside + far) / 2
            within = excess(middle) <= 0
            inside = np.where(within, middle, inside)
            far = np.where(within, far, middle)
        edges.append(inside)
    heights[open_] = (edges[0] - edges[1])[open_]
    return heights


class RateEye(NamedTuple):
    height: float       # V, slicer levels at the best phase whose rate stays at or below the target
    width: float        # UI, phases at a slicer at 0 whose rate stays at or below the target
    phase: float        # s, the best phase for height, in the frame of eye_frame()


def bathtub(driver, which, preset, bits, budget, step=STEP, first_ui=0.0):
    """(phase, log10 error rate) across one UI from first_ui UI, phase from
    the start of the UI centred on the cursor's peak, for a slicer at 0: the
    worst over the placements of the deterministic terms. Every phase is
    read against its own UI's bit, so a frame whose edge falls in an open
    eye can be moved into the closed part with a negative first_ui."""
    samples = _samples_per_ui(step)
    first = _first_sample(first_ui, samples)
    bits, frames = displaced_frames(driver, which, preset, bits, budget, step)
    rates = []
    for _, v in frames:
        values, slopes = phase_samples(v, bits, first, step)
        rates.append(log10_rate(values, slopes, bits, budget.rj_rms, budget.noise_rms))
    return (first + np.arange(samples)) * step, np.max(rates, axis=0)


def error_rate(driver, which, preset, bits, budget, step=STEP):
    """(log10 error rate, phase) at the bathtub's best phase: an estimate."""
    phase, log10_rates = bathtub(driver, which, preset, bits, budget, step)
    best = int(np.argmin(log10_rates))
    return float(log10_rates[best]), float(phase[best])


def eye_at_rate(driver, which, preset, bits, budget, rate=TARGET_RATE, step=STEP):
    """RateEye at an error rate: the worst height and the worst width over
    the placements of the deterministic terms, each at its own best phase.
    The width is found on a grid RATE_FINE times finer than step, and the
    height on step's own grid. An eye closed at the rate reads 0."""
    _samples_per_ui(step)
    fine_step = step / RATE_FINE
    samples = _samples_per_ui(fine_step)
    bits, frames = displaced_frames(driver, which, preset, bits, budget, step, RATE_FINE)
    level = math.log10(rate)
    worst = None
    for _, v in frames:
        # Rates over three UIs of phase, each read against its own UI's bit,
        # and the open part walked out from the lowest rate in the middle UI
        rates = np.concatenate([log10_rate(*phase_samples(v, bits, start, fine_step), bits, budget.rj_rms,
                                           budget.noise_rms) for start in (-samples, 0, samples)])
        best = samples + int(np.argmin(rates[samples:2 * samples]))
        width = 0.0
        if rates[best] <= level:
            edges = []
            for direction in (-1, 1):
                index = best
                while rates[index + direction] <= level:
                    index += direction
                    if not 0 < index < rates.size - 1:
                        raise ValueError(f"the eye is open at {rate:g} across the whole UI")
                # Interpolated on the Q scale, on which a Gaussian tail is straight
                inside, outside, target = ndtri_exp(np.array([rates[index], rates[index + direction], level])
                                                    * math.log(10))
                edges.append(index + direction * (target - inside) / (outside - inside))
            width = (edges[1] - edges[0]) / samples
            # A crossing narrower than the grid is stepped over
            if width >= 1:
                raise ValueError(f"the eye at {rate:g} reads {width:.4f} UI wide: its crossing is narrower "
                                 f"than the step of {fine_step * 1e12:.3g} ps")

        start = best - samples - samples // 2
        values, slopes = phase_samples(v, bits, start, fine_step)
        heights = rate_heights(values[:, ::RATE_FINE], slopes[:, ::RATE_FINE], bits, budget.rj_rms,
                               budget.noise_rms, rate)
        top = int(np.argmax(heights))
        found = RateEye(float(heights[top]), float(width), float((start + top * RATE_FINE) * fine_step))
        worst = found if worst is None else worse(worst, found)
    return worst


def worse(first, second):
    """The lower height, at its own phase, and the lower width of two RateEyes."""
    lower = first if first.height <= second.height else second
    return RateEye(lower.height, min(first.width, second.width), lower.phase)


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

class TrainingStep(NamedTuple):
    step: int
    preset: Preset
    eye_v: float


def _neighbours(preset):
    for change in np.ndindex(3, 3, 3):
        if change == (1, 1, 1):
            continue
        candidate = (preset.main + change[0] - 1, preset.post + change[1] - 1, preset.pre + change[2] - 1)
        try:
            yield Preset.of(candidate)
        except ValueError:
            continue


def train(driver, which, window_ui, bits=None, start=(32, 0, 0), step=STEP, max_steps=200):
    """(best preset, trace) by steepest ascent of the eye over PRBS7.

    From the start preset every neighbour (each tap moved by -1, 0 or +1
    unit, 26 in all) is tried, and the search moves to the one with the
    largest eye until none is larger. The eye is linear in each tap's
    waveform, so those are computed once. The trace holds the eye after
    every step, the start as step 0.
    """
    bits = _bits(prbs.prbs7(prbs.prbs7_period()) if bits is None else bits)
    samples = _samples_per_ui(step)
    pulse = pulse_response(driver, which, step)
    side = driver.side_unit_ratio
    waves = [bit_loop(bits, *taps, driver.unit_current_a, pulse.samples, pulse.first, samples)
             for taps in ((1.0, 0.0, 0.0), (0.0, side, 0.0), (0.0, 0.0, side))]

    heights = {}

    def height(preset):
        if preset not in heights:
            wave = preset.main * waves[0] + preset.post * waves[1] + preset.pre * waves[2]
            heights[preset] = _eye_of_wave(wave, pulse, bits, window_ui).height
        return heights[preset]

    current = Preset.of(start)
    trace = [TrainingStep(0, current, height(current))]
    for number in range(1, max_steps + 1):
        best = max(_neighbours(current), key=lambda candidate: (height(candidate), -sum(candidate)))
        if height(best) <= height(current):
            break
        current = best
        trace.append(TrainingStep(number, current, height(current)))
    return current, trace


def plot_training(path, trace, title=""):
    """Eye against search step, with the presets, into a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    if not trace:
        raise ValueError("training trace is empty")
    steps = [entry.step for entry in trace]
    eyes = [entry.eye_v * 1e3 for entry in trace]
    figure = Figure(figsize=(5, 3.2), dpi=90)
    axes = figure.add_subplot()
    axes.plot(steps, eyes, "o-", color="tab:blue", markersize=3)
    for entry in (trace[0], trace[-1]):
        axes.annotate(f"{entry.preset.main}/{entry.preset.post}/{entry.preset.pre}",
                      (entry.step, entry.eye_v * 1e3), textcoords="offset points", xytext=(4, -12), fontsize=8)
    axes.set(xlabel="search step", ylabel="eye (mV)", title=title)
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.title.set_fontsize(9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ------------------------------------------------------------------------------
# Speed of the loop
# ------------------------------------------------------------------------------

def loop_speed(driver, which="long", count=1_000_000, preset=(32, 14, 2), step=STEP):
    """Bits a second through bit_loop on this core, after the compile."""
    preset = Preset.of(preset)
    samples = _samples_per_ui(step)
    pulse = pulse_response(driver, which, step)
    bits = prbs.prbs7(count).astype(np.int8)
    bit_loop(bits[:16], 1.0, 0.0, 0.0, 1.0, pulse.samples, pulse.first, samples)
    begin = time.perf_counter()
    bit_loop(bits, float(preset.main), float(preset.post), float(preset.pre), driver.unit_current_a,
             pulse.samples, pulse.first, samples)
    return count / (time.perf_counter() - begin), pulse.samples.size


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# A driver close to the typical corner's block runs, for the speed run only
NOMINAL = Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=213e-15, edge_s=7.3e-12, corner="nominal")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Link model: speed of the bit-by-bit loop.")
    parser.add_argument("--speed", action="store_true", help="time 10^6 PRBS7 bits through the loop")
    parser.add_argument("--bits", type=int, default=1_000_000)
    args = parser.parse_args(argv)
    if not args.speed:
        parser.error("nothing to do: give --speed")
    for which in ("short", "long"):
        rate, length = loop_speed(NOMINAL, which, args.bits)
        print(f"loop_bits_per_s_{which} = {rate:.4g}")
        print(f"pulse_samples_{which} = {length}")
    print(f"note: {args.bits} PRBS7 bits on one core after the compile, {round(UI / STEP)} samples a UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
