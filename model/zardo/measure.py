# ==============================================================================
# measure.py : eye, slicer, aligner and energy of the lane
# ==============================================================================
"""Measurements on ngspice waveforms of the far-end voltage and supply current.

Times are in seconds, voltages in volts and currents in amperes. A waveform
is a pair of arrays (t, v) with t strictly increasing and every value finite.
Every function raises ValueError on input that it cannot measure.
"""

from typing import NamedTuple

import numpy as np

# Phases closer than this (in UI) count as one; it also absorbs the rounding
# of a grid built from a step that divides the UI.
PHASE_RESOLUTION = 1e-9

# An eye is searched at every sampling phase that the waveform holds. An
# uneven ngspice grid holds one phase a sample, so it is refused above this.
MAX_PHASES = 1024


class Eye(NamedTuple):
    height: float       # V, negative when closed
    phase: float        # s after the start of each UI, in [0, ui)
    one_low: float      # lowest '1' sample in the window, V
    zero_high: float    # highest '0' sample in the window, V


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def checked_waveform(t, v, name="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"{name}: time and values must be 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"{name}: {t.size} times for {v.size} values")
    if t.size < 2:
        raise ValueError(f"{name}: needs at least 2 points, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"{name}: time holds NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{name}: values hold NaN or infinity")
    steps = np.diff(t)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise ValueError(f"{name}: time does not increase at point {where + 1} ({t[where]:.6g} s, then {t[where + 1]:.6g} s)")
    return t, v


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _count(value, name, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name}: needs a non-empty 1-D array of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    return bits.astype(np.uint8)


def _inside(t, first, last, what):
    margin = PHASE_RESOLUTION * max(abs(t[-1] - t[0]), 1e-30)
    if first < t[0] - margin or last > t[-1] + margin:
        raise ValueError(f"{what} runs from {first:.6g} s to {last:.6g} s, "
                         f"outside the waveform ({t[0]:.6g} s to {t[-1]:.6g} s)")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def resample(t, v, step):
    """The waveform interpolated onto t[0] + k * step, up to t[-1]."""
    t, v = checked_waveform(t, v)
    step = _positive(step, "step")
    points = int(np.floor((t[-1] - t[0]) / step + PHASE_RESOLUTION)) + 1
    if points < 2:
        raise ValueError(f"step {step:.6g} s is longer than the waveform ({t[-1] - t[0]:.6g} s)")
    grid = t[0] + step * np.arange(points)
    return grid, np.interp(grid, t, v)


# ------------------------------------------------------------------------------
# Slicer and aligner
# ------------------------------------------------------------------------------

def slice_bits(t, v, ui, first_centre, count, threshold=0.0):
    """Bits (v > threshold) sampled at first_centre + k * ui, k < count."""
    t, v = checked_waveform(t, v)
    ui = _positive(ui, "ui")
    first_centre = _number(first_centre, "first_centre")
    count = _count(count, "count", 1)
    threshold = _number(threshold, "threshold")

    times = first_centre + ui * np.arange(count)
    _inside(t, times[0], times[-1], "slicing")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def align(sent, received, max_delay):
    """(delay, errors, compared) for the delay in 0..max_delay with fewest errors.

    sent[k] is compared with received[k + delay] for every k of sent. Polarity
    is not searched, so an inverted lane shows as errors.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_delay = _count(max_delay, "max_delay", 0)
    compared = sent.size
    if received.size < compared + max_delay:
        raise ValueError(f"received holds {received.size} bits, but {compared} sent bits at delays "
                         f"up to {max_delay} need {compared + max_delay}")

    # A PRBS7 matches again 127 bits later, so the smallest delay wins a tie
    windows = np.lib.stride_tricks.sliding_window_view(received, compared)[:max_delay + 1]
    errors = np.count_nonzero(windows != sent, axis=1)
    delay = int(np.argmin(errors))
    return delay, int(errors[delay]), compared


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def eye(t, v, ui, start, stop, window_ui, bits=None):
    """The eye held across window_ui at its best phase, from the UIs in [start, stop).

    The waveform should be on an even grid (see resample), whose sampling
    phases are tried as centres. For a centre c, UI k has its eye centre at
    start + (k + c) * ui, and its window holds the samples within
    window_ui / 2 of that time, so a window that wraps past the end of a UI
    takes the neighbouring UI's samples, which are the ones next to it in
    time. The UI is a '1' when v > 0 at its centre or, given bits (one per
    UI), when bits[k] is 1. The height at c is the lowest '1' sample minus
    the highest '0' sample over every window. The best c has the largest
    height, and of a run of equal heights its middle is taken.

    Given bits, bits[k] is the bit that a slicer at the best phase by sign
    reads in UI k (as slice_bits does after best_phase), and c runs over the
    UI centred on that phase, so an eye that straddles a UI boundary is still
    whole. Bits that are one late or one early then show a closed eye. When
    no phase has an eye by sign, c runs over the UI itself. The phase
    returned is always within one UI.
    """
    t, v = checked_waveform(t, v)
    ui = _positive(ui, "ui")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    window_ui = _number(window_ui, "window_ui")
    if not 0 <= window_ui < 1:
        raise ValueError(f"window_ui must be at least 0 and below 1, got {window_ui}")

    # Whole UIs inside the waveform
    span = (stop - start) / ui
    count = int(round(span))
    if count < 1:
        raise ValueError(f"eye from {start:.6g} s to {stop:.6g} s is shorter than one UI ({ui:.6g} s)")
    if abs(span - count) > 1e-6:
        raise ValueError(f"eye from {start:.6g} s to {stop:.6g} s holds {span:.6f} UI, not a whole number")
    # Every window whole: a centre lies within a UI of its UI's start, so the
    # waveform must run one UI beyond both ends
    _inside(t, start - ui, stop + ui, "eye with a UI either side")
    if bits is not None:
        bits = _bits(bits, "bits")
        if bits.size != count:
            raise ValueError(f"{bits.size} bits given for {count} UIs")
        decided = bits.astype(bool)

    # Samples and their phases, on a grid on which the window is whole
    selected = (t >= start - ui) & (t <= stop + ui)
    position = (t[selected] - start) / ui
    values = v[selected]
    ticks = int(round(1 / PHASE_RESOLUTION))
    phases = np.unique(np.rint((position % 1.0) * ticks).astype(np.int64) % ticks) / ticks
    if phases.size > MAX_PHASES:
        raise ValueError(f"waveform holds {phases.size} sampling phases a UI (limit {MAX_PHASES}); "
                         f"resample it onto an even grid first")
    steps = phases.size
    spacing = np.diff(np.concatenate((phases, [phases[0] + 1.0])))
    if np.any(np.abs(spacing - 1.0 / steps) > 1e-6):
        raise ValueError(f"waveform's {steps} sampling phases a UI are not evenly spaced; resample it first")
    if abs(window_ui * steps / 2 - round(window_ui * steps / 2)) > 1e-6:
        raise ValueError(f"a {window_ui} UI window is not whole on a grid of UI/{steps}: "
                         f"half of it is {window_ui * steps / 2:.4f} steps")
    if bits is None:
        centres = phases
    else:
        try:
            reference = eye(t, v, ui, start, stop, window_ui).phase / ui
        except ValueError:
            reference = 0.5
        centres = np.sort((phases - reference + 0.5) % 1.0 + reference - 0.5)

    # Height at each centre
    half = window_ui / 2 + PHASE_RESOLUTION
    heights = np.full(centres.size, -np.inf)
    ones_low = np.full(centres.size, np.nan)
    zeros_high = np.full(centres.size, np.nan)
    for number, centre in enumerate(centres):
        offset = position - centre
        index = np.rint(offset).astype(np.int64)
        member = (np.abs(offset - index) <= half) & (index >= 0) & (index < count)
        if bits is None:
            decided = np.interp(start + (np.arange(count) + centre) * ui, t, v) > 0
        is_one = decided[np.clip(index, 0, count - 1)]
        ones = member & is_one
        zeros = member & ~is_one
        if ones.any() and zeros.any():
            ones_low[number] = values[ones].min()
            zeros_high[number] = values[zeros].max()
            heights[number] = ones_low[number] - zeros_high[number]
    if not np.isfinite(heights).any():
        raise ValueError("no sampling phase has both '1' and '0' samples in its window")

    # Middle of the longest run of best heights, wrapping around the UI
    # when searched by sign
    best = heights.max()
    tied = heights >= best - (1e-12 + 1e-9 * np.ptp(values))
    chosen = _middle_of_longest_run(tied, wrap=bits is None)
    phase = centres[chosen] % 1.0
    return Eye(float(heights[chosen]), float(phase * ui),
               float(ones_low[chosen]), float(zeros_high[chosen]))


def _middle_of_longest_run(flags, wrap):
    size = flags.size
    if flags.all():
        return size // 2
    first = int(np.argmin(flags)) if wrap else 0
    rotated = np.roll(flags, -first)
    best_start, best_length, run_start = 0, 0, None
    for index in range(size + 1):
        if index < size and rotated[index]:
            if run_start is None:
                run_start = index
        elif run_start is not None:
            if index - run_start > best_length:
                best_start, best_length = run_start, index - run_start
            run_start = None
    return (first + best_start + (best_length - 1) // 2) % size


def eye_height(t, v, ui, start, stop, window_ui, bits=None):
    """(height, phase) of eye(): height in V, phase in s after the start of each UI."""
    measured = eye(t, v, ui, start, stop, window_ui, bits)
    return measured.height, measured.phase


def best_phase(t, v, ui, start, stop, window_ui):
    """The sampling phase (s after the start of each UI) that opens the eye most."""
    return eye(t, v, ui, start, stop, window_ui).phase


# ------------------------------------------------------------------------------
# Eye against sampling phase
# ------------------------------------------------------------------------------

def eye_openings(t, v, ui, start, bits, phases):
    """Vertical opening at each sampling phase, V, negative where the eye is closed.

    UI k starts at start + k * ui and carries bits[k]. At a phase p (s, in
    [0, ui)) every UI is sampled once, at start + k * ui + p, and the opening
    is the lowest '1' sample minus the highest '0' sample.
    """
    t, v = checked_waveform(t, v)
    ui = _positive(ui, "ui")
    start = _number(start, "start")
    bits = _bits(bits, "bits")
    if bits.all() or not bits.any():
        raise ValueError("bits: needs both '1' and '0' bits")
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise ValueError("phases: needs a non-empty 1-D array")
    if not np.all(np.isfinite(phases)):
        raise ValueError("phases hold NaN or infinity")
    if np.any(phases < 0) or np.any(phases >= ui):
        raise ValueError(f"phases must lie in [0, ui), got {phases.min():.6g} s to {phases.max():.6g} s")

    times = start + ui * np.arange(bits.size)[:, None] + phases[None, :]
    _inside(t, times.min(), times.max(), "sampling")
    samples = np.interp(times, t, v)
    is_one = bits.astype(bool)
    return samples[is_one].min(axis=0) - samples[~is_one].max(axis=0)


def open_edges(phases, values, level, period):
    """(left, right): where a periodic curve, sampled at even phases over one
    period, falls to level on each side of its largest value, by linear
    interpolation. left lies within the period that the phases span and
    right after it, so right may pass that period. Raises ValueError when the
    curve never rises above level or never falls to it.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    period = _positive(period, "period")
    level = _number(level, "level")
    if phases.ndim != 1 or phases.size < 2 or values.shape != phases.shape:
        raise ValueError(f"needs matching 1-D phases and values, got {phases.shape} and {values.shape}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases or values hold NaN or infinity")
    step = period / phases.size
    if np.any(np.abs(np.diff(phases) - step) > 1e-6 * step):
        raise ValueError(f"phases must be evenly spaced by period / {phases.size}")

    best = int(np.argmax(values))
    if values[best] <= level:
        raise ValueError(f"the curve never rises above {level:.6g}")
    if np.all(values > level):
        raise ValueError(f"the curve never falls to {level:.6g}")
    size = phases.size

    # Walk out from the best sample until the level is reached
    def edge(direction):
        index = best
        while values[(index + direction) % size] > level:
            index += direction
        inside, outside = values[index % size], values[(index + direction) % size]
        return phases[best] + (index - best + direction * (inside - level) / (inside - outside)) * step

    left, right = edge(-1), edge(+1)
    turns = np.floor((left - phases[0]) / period)
    return float(left - turns * period), float(right - turns * period)


# ------------------------------------------------------------------------------
# Power and energy
# ------------------------------------------------------------------------------

def average_power(t, i, vdd, start, period, count):
    """vdd times the mean of i over count periods from start (trapezoidal)."""
    t, i = checked_waveform(t, i, "current")
    vdd = _positive(vdd, "vdd")
    start = _number(start, "start")
    period = _positive(period, "period")
    count = _count(count, "count", 1)
    stop = start + count * period
    _inside(t, start, stop, "power window")

    # Ends interpolated, samples between taken as they are
    between = (t > start) & (t < stop)
    times = np.concatenate(([start], t[between], [stop]))
    currents = np.concatenate(([np.interp(start, t, i)], i[between], [np.interp(stop, t, i)]))
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    return vdd * charge / (stop - start)


def energy_per_bit(power, bit_rate):
    """Energy in pJ/bit from power in W and bit rate in bit/s."""
    power = _number(power, "power")
    bit_rate = _positive(bit_rate, "bit_rate")
    return power / bit_rate * 1e12


def energy_by_block(t, currents, total, vdd, start, period, count, bit_rate, tolerance=1e-3):
    """Energy in pJ/bit of each block from the current through its own supply
    pin, {name: current}, over count periods from start. The blocks must add
    up to the energy of total, the current of the whole slice, within
    tolerance (a fraction of the total), or ValueError is raised."""
    if not currents:
        raise ValueError("no block current given")
    tolerance = _positive(tolerance, "tolerance")
    blocks = {name: energy_per_bit(average_power(t, current, vdd, start, period, count), bit_rate)
              for name, current in currents.items()}
    whole = energy_per_bit(average_power(t, total, vdd, start, period, count), bit_rate)
    missing = whole - sum(blocks.values())
    if abs(missing) > tolerance * abs(whole):
        raise ValueError(f"the blocks add up to {whole - missing:.6g} pJ/bit against the slice's {whole:.6g} pJ/bit")
    return blocks


# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

def peaks(t, signals, start, stop):
    """Highest sample of each named waveform between start and stop: {name: V}."""
    if not signals:
        raise ValueError("no waveform given")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"the window {start:g} to {stop:g} s is empty")
    highest = {}
    for name, v in signals.items():
        times, values = checked_waveform(t, v, name)
        _inside(times, start, stop, f"{name} window")
        inside = (times >= start) & (times <= stop)
        if not np.any(inside):
            raise ValueError(f"{name}: no sample between {start:g} and {stop:g} s")
        highest[name] = float(values[inside].max())
    return highest


def highest_over_supply(highest, vdd):
    """(name, ratio) of the highest peak of {name: V} divided by vdd."""
    vdd = _positive(vdd, "vdd")
    if not highest:
        raise ValueError("no peak given")
    name = max(highest, key=lambda key: _number(highest[key], key))
    return name, highest[name] / vdd


# ------------------------------------------------------------------------------
# Level across select changes
# ------------------------------------------------------------------------------

class LevelDeviation(NamedTuple):
    reference: float    # mean level from start to the first edge, V
    deviations: tuple   # after each edge, the deviation of largest magnitude, a fraction of reference
    times: tuple        # s after each edge at which it falls


def level_deviation(t, v, start, edges, stop):
    """A level's deviation from its steady value across events. The steady
    value is the time-weighted mean of v from start to the first edge. Each
    edge owns the samples from it to the next edge (the last to stop), and
    its deviation is the one of largest magnitude among them, signed."""
    t, v = checked_waveform(t, v, "level")
    start, stop = _number(start, "start"), _number(stop, "stop")
    edges = [_number(edge, "edge") for edge in edges]
    if not edges:
        raise ValueError("no edge given")
    bounds = [start] + edges + [stop]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise ValueError(f"start, edges and stop must increase: {bounds}")
    _inside(t, start, stop, "level window")

    # Steady value, ends interpolated
    between = (t > start) & (t < edges[0])
    times = np.concatenate(([start], t[between], [edges[0]]))
    levels = np.concatenate(([np.interp(start, t, v)], v[between], [np.interp(edges[0], t, v)]))
    reference = float(np.sum(np.diff(times) * (levels[1:] + levels[:-1]) / 2) / (edges[0] - start))
    if reference == 0:
        raise ValueError("the steady level is zero")

    deviations, after = [], []
    for first, last in zip(edges, bounds[2:]):
        inside = (t >= first) & (t <= last)
        if not np.any(inside):
            raise ValueError(f"no sample between {first:g} and {last:g} s")
        offsets = v[inside] - reference
        worst = int(np.argmax(np.abs(offsets)))
        deviations.append(float(offsets[worst] / reference))
        after.append(float(t[inside][worst] - first))
    return LevelDeviation(reference, tuple(deviations), tuple(after))
