# ==============================================================================
# test_measure.py : known answers for the lane measurements
# ==============================================================================

import numpy as np
import pytest

from zardo import measure
from zardo.prbs import prbs7, prbs7_period

UI = 62.5e-12
A = 0.1
SAMPLES = 80


def nrz(levels, rise_ui, delay_ui=0.0):
    """Bit j at levels[j] over [delay + j, delay + j + 1) UI, with linear edges of
    rise_ui (0-100%) centred on the boundaries, sampled SAMPLES times a UI."""
    levels = np.asarray(levels, dtype=float)
    boundaries = delay_ui + np.arange(1, levels.size)
    corners = np.ravel(np.column_stack((boundaries - rise_ui / 2, boundaries + rise_ui / 2)))
    values = np.ravel(np.column_stack((levels[:-1], levels[1:])))
    position = np.arange(levels.size * SAMPLES + 1) / SAMPLES
    return position * UI, np.interp(position, corners, values)


def signed(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

def runs(period):
    """{(bit, length): count} of the runs in one period, taken cyclically."""
    start = int(np.argmax(period != period[-1]))
    rolled = np.roll(period, -start)
    edges = np.flatnonzero(np.diff(rolled)) + 1
    found = {}
    for run in np.split(rolled, edges):
        key = (int(run[0]), run.size)
        found[key] = found.get(key, 0) + 1
    return found


def test_prbs7_period_and_windows():
    bits = prbs7(3 * 127)
    assert prbs7_period() == 127
    assert np.array_equal(bits[127:254], bits[:127])
    assert np.array_equal(bits[254:], bits[:127])
    cyclic = np.concatenate((bits[:127], bits[:6]))
    windows = {tuple(cyclic[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_balance_and_runs():
    period = prbs7(127)
    assert period.dtype == np.uint8
    assert int(period.sum()) == 64
    assert runs(period) == {(1, 1): 16, (1, 2): 8, (1, 3): 4, (1, 4): 2, (1, 5): 1, (1, 7): 1,
                            (0, 1): 16, (0, 2): 8, (0, 3): 4, (0, 4): 2, (0, 5): 1, (0, 6): 1}


def test_prbs7_first_bits_and_recurrence():
    # New bit = s6 xor s5, shifted into s0. From 1111111: six steps see s6 = s5 = 1
    # and send 0 (state 1000000), then 1 (0000001), then five 0 (0100000),
    # then 1 (1000001), 1 (0000011), 0, 0.
    assert "".join(map(str, prbs7(16))) == "0000001000001100"
    bits = prbs7(300, state=0x35).astype(int)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


@pytest.mark.parametrize("count, state", [(10, 0), (10, 0x80), (0, 0x7F), (10.0, 0x7F), (10, -1)])
def test_prbs7_bad_input(count, state):
    with pytest.raises(ValueError):
        prbs7(count, state)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

BITS = prbs7(135)
START, STOP = 2 * UI, 133 * UI
MEASURED = BITS[2:133]


@pytest.mark.parametrize("rise_ui, window_ui, factor", [
    (0.25, 0.45, 2.0),     # edges end 0.125 UI inside the UI, window 0.225 from the centre
    (0.25, 0.85, 1.2),     # window reaches 0.075 UI from the boundary: 0.075 / 0.125 of A
    (0.50, 0.45, 2.0),     # edges end 0.25 UI inside, window stops at 0.275
    (0.50, 0.60, 1.6),     # window reaches 0.2 UI from the boundary: 0.2 / 0.25 of A
])
def test_eye_linear_edges(rise_ui, window_ui, factor):
    t, v = nrz(A * signed(BITS), rise_ui)
    for bits in (MEASURED, None):
        height, phase = measure.eye_height(t, v, UI, START, STOP, window_ui, bits)
        assert height == pytest.approx(factor * A, abs=1e-12)
        assert phase == pytest.approx(0.5 * UI, abs=1e-6 * UI)


@pytest.mark.parametrize("delay_ui, phase_ui", [(-0.45, 0.05), (0.3, 0.8)])
def test_best_phase(delay_ui, phase_ui):
    # Bit j centred at j + 0.05 UI: the plateau of centres runs from -0.1 to 0.2 UI
    t, v = nrz(A * signed(BITS), 0.25, delay_ui)
    assert measure.best_phase(t, v, UI, START, STOP, 0.45) == pytest.approx(phase_ui * UI, abs=1e-6 * UI)


@pytest.mark.parametrize("delay_ui, phase_ui", [(-0.45, 0.05), (-0.35, 0.15), (0.45, 0.95)])
@pytest.mark.parametrize("window_ui, factor", [(0.45, 2.0), (0.85, 1.2)])
def test_eye_window_wraps(delay_ui, phase_ui, window_ui, factor):
    # Bit j centred at j + phase_ui, so windows and plateaus cross the UI boundaries
    t, v = nrz(A * signed(BITS), 0.25, delay_ui)
    for given in (MEASURED, None):
        height, phase = measure.eye_height(t, v, UI, START, STOP, window_ui, given)
        assert height == pytest.approx(factor * A, abs=1e-12)
        assert phase == pytest.approx(phase_ui * UI, abs=1e-6 * UI)


def test_eye_offset_levels():
    t, v = nrz(A * signed(BITS) + 0.3 * A, 0.25)
    measured = measure.eye(t, v, UI, START, STOP, 0.45, MEASURED)
    assert measured.height == pytest.approx(2 * A, abs=1e-12)
    assert measured.one_low == pytest.approx(1.3 * A, abs=1e-12)
    assert measured.zero_high == pytest.approx(-0.7 * A, abs=1e-12)


@pytest.mark.parametrize("cursor", [0.2, -0.2])
def test_eye_isi_step(cursor):
    # Levels A * s[j] + cursor * A * s[j-1]: 1.2 A and 0.8 A, so 2 * 0.8 A
    symbols = signed(BITS)
    levels = A * symbols + cursor * A * np.concatenate(([symbols[0]], symbols[:-1]))
    t, v = nrz(levels, 0.25)
    measured = measure.eye(t, v, UI, START, STOP, 0.45, MEASURED)
    assert measured.height == pytest.approx(1.6 * A, abs=1e-12)
    assert measured.one_low == pytest.approx(0.8 * A, abs=1e-12)


@pytest.mark.parametrize("delay_ui", [0.0, 0.45])
@pytest.mark.parametrize("late", [1, -1])
def test_eye_bits_one_off(delay_ui, late):
    # A misaligned '1' then sits at -A and a misaligned '0' at +A
    t, v = nrz(A * signed(BITS), 0.25, delay_ui)
    assert measure.eye_height(t, v, UI, START, STOP, 0.45, BITS[2 + late:133 + late])[0] == pytest.approx(-2 * A, abs=1e-12)


def test_eye_inverted():
    t, v = nrz(-A * signed(BITS), 0.25)
    assert measure.eye_height(t, v, UI, START, STOP, 0.45, MEASURED)[0] == pytest.approx(-2 * A, abs=1e-12)
    assert measure.eye_height(t, v, UI, START, STOP, 0.45)[0] == pytest.approx(2 * A, abs=1e-12)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_eye_worst_half(first, second):
    amplitude = np.where(np.arange(BITS.size) < 67, first * A, second * A)
    t, v = nrz(amplitude * signed(BITS), 0.25)
    measured = measure.eye(t, v, UI, START, STOP, 0.45, MEASURED)
    assert measured.height == pytest.approx(A, abs=1e-12)
    assert measured.one_low == pytest.approx(0.5 * A, abs=1e-12)


def raised_cosine(levels, samples):
    """Level j held at the centre of UI j, with a raised-cosine move between
    neighbouring centres, sampled `samples` times a UI from the first centre."""
    levels = np.asarray(levels, dtype=float)
    position = np.arange((levels.size - 1) * samples + 1) / samples
    index = np.minimum(np.floor(position).astype(int), levels.size - 2)
    fraction = position - index
    shape = (1 - np.cos(np.pi * fraction)) / 2
    return (position + 0.5) * UI, levels[index] + (levels[index + 1] - levels[index]) * shape


def test_eye_raised_cosine_known_height():
    # A '1' next to a '0' has fallen to A cos(pi d) at d UI from its centre, so
    # the 0.45 UI eye is 2 A cos(0.225 pi). A window rounded to 0.4375 UI
    # would read 2.5% high.
    t, v = raised_cosine(A * signed(BITS), 80)
    known = 2 * A * np.cos(0.225 * np.pi)
    height, phase = measure.eye_height(t, v, UI, START, STOP, 0.45, MEASURED)
    assert height == pytest.approx(known, abs=1e-9)
    assert known == pytest.approx(0.152081, abs=1e-6)
    assert phase == pytest.approx(0.5 * UI, abs=1e-6 * UI)


def test_eye_window_not_whole_on_grid():
    # On UI/64 the 0.45 UI window would hold 0.4375 UI and read high
    symbols = signed(BITS)
    t, v = raised_cosine(A * symbols, 64)
    with pytest.raises(ValueError, match="not whole"):
        measure.eye_height(t, v, UI, START, STOP, 0.45, MEASURED)
    assert measure.eye_height(t, v, UI, START, STOP, 0.5, MEASURED)[0] > 0


def test_eye_first_window_taken_whole():
    # Centres at 0.1 UI, so UI 0's 0.85 UI window starts 0.325 UI before
    # `start`. A dip to zero there halves the eye.
    t, v = nrz(A * signed(BITS), 0.25, delay_ui=-0.4)
    first_one = int(np.argmax(MEASURED == 1))
    start = START + first_one * UI
    stop = start + 100 * UI
    bits = MEASURED[first_one:first_one + 100]
    clean = measure.eye(t, v, UI, start, stop, 0.85, bits)
    assert clean.height == pytest.approx(1.2 * A, abs=1e-9)
    assert clean.phase == pytest.approx(0.1 * UI, abs=1e-6 * UI)
    dipped = v.copy()
    dipped[np.argmin(np.abs(t - (start - 0.05 * UI)))] = 0.0
    measured = measure.eye(t, dipped, UI, start, stop, 0.85, bits)
    assert measured.one_low == pytest.approx(0.0, abs=1e-12)
    assert measured.height == pytest.approx(0.6 * A, abs=1e-9)


def test_eye_needs_a_ui_either_side():
    t, v = nrz(A * signed(BITS), 0.25)
    with pytest.raises(ValueError, match="outside"):
        measure.eye_height(t, v, UI, 0.5 * UI, 100.5 * UI, 0.45, BITS[:100])
    with pytest.raises(ValueError, match="outside"):
        measure.eye_height(t, v, UI, 34.5 * UI, 134.5 * UI, 0.45, BITS[34:134])


def test_eye_bad_input():
    t, v = nrz(A * signed(BITS), 0.25)
    broken = v.copy()
    broken[500] = np.nan
    swapped = t.copy()
    swapped[[500, 501]] = swapped[[501, 500]]
    uneven = t + np.sin(np.arange(t.size)) * 0.1 * UI / SAMPLES
    cases = [
        (t, broken, START, STOP, 0.45, None),
        (swapped, v, START, STOP, 0.45, None),
        ([], [], START, STOP, 0.45, None),
        (t, v[:-1], START, STOP, 0.45, None),
        (t, v, START, START + 0.5 * UI, 0.45, None),        # shorter than a UI
        (t, v, START, STOP + 0.5 * UI, 0.45, None),         # not whole UIs
        (t, v, START, 140 * UI, 0.45, None),                # past the waveform
        (t, v, START, STOP, 1.0, None),
        (t, v, START, STOP, 0.45, MEASURED[:-1]),
        (t, v, START, STOP, 0.45, np.ones(MEASURED.size)),  # no '0' to compare
        (uneven, v, START, STOP, 0.45, None),
    ]
    for times, values, start, stop, window, bits in cases:
        with pytest.raises(ValueError):
            measure.eye_height(times, values, UI, start, stop, window, bits)


# ------------------------------------------------------------------------------
# Slicer and aligner
# ------------------------------------------------------------------------------

SENT = prbs7(254)
MAX_DELAY = 40


def line(delay, flips=()):
    """PRBS7 delayed by `delay` bits and repeated, with some bits flipped."""
    bits = np.resize(np.roll(prbs7(127), delay), 320)
    bits[list(flips)] ^= 1
    return nrz(A * signed(bits), 0.25)


def received(t, v):
    return measure.slice_bits(t, v, UI, 0.5 * UI, SENT.size + MAX_DELAY)


@pytest.mark.parametrize("delay", [0, 13, MAX_DELAY])
def test_align_known_delay(delay):
    assert measure.align(SENT, received(*line(delay)), MAX_DELAY) == (delay, 0, 254)


def test_align_inverted():
    # Inverted, every other delay still disagrees on 63 bits a period (shift-and-add)
    t, v = line(13)
    bits = received(t, -v)
    assert measure.align(SENT, bits, MAX_DELAY)[1:] == (126, 254)
    assert measure.align(SENT, bits[13:], 0) == (0, 254, 254)


def test_align_one_flip():
    assert measure.align(SENT, received(*line(13, [13 + 100])), MAX_DELAY) == (13, 1, 254)


@pytest.mark.parametrize("flips", [(10, 50, 90, 200), (30, 150, 190, 230)])
def test_align_unequal_halves(flips):
    assert measure.align(SENT, received(*line(13, [13 + flip for flip in flips])), MAX_DELAY) == (13, 4, 254)


def test_slice_known_bits():
    t, v = nrz(A * signed(BITS) + 0.3 * A, 0.25)
    assert np.array_equal(measure.slice_bits(t, v, UI, 0.5 * UI, 130), BITS[:130])
    assert np.array_equal(measure.slice_bits(t, v, UI, 0.5 * UI, 130, threshold=0.3 * A), BITS[:130])
    assert not measure.slice_bits(t, v, UI, 0.5 * UI, 130, threshold=1.4 * A).any()


def test_slice_and_align_bad_input():
    t, v = line(0)
    with pytest.raises(ValueError):
        measure.slice_bits(t, v, UI, -0.5 * UI, 10)
    with pytest.raises(ValueError):
        measure.slice_bits(t, v, UI, 0.5 * UI, 400)
    with pytest.raises(ValueError):
        measure.slice_bits(t, v, UI, 0.5 * UI, 0)
    with pytest.raises(ValueError):
        measure.slice_bits(t[::-1], v, UI, 0.5 * UI, 10)
    with pytest.raises(ValueError):
        measure.align([], [1, 0], 0)
    with pytest.raises(ValueError):
        measure.align(SENT, SENT, 1)
    with pytest.raises(ValueError):
        measure.align(SENT, np.full(300, 2), 1)


# ------------------------------------------------------------------------------
# Resampling and reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tail", [0, 0.3e-12])
def test_resample_even_grid(tail):
    t = np.cumsum(np.r_[0, np.linspace(0.2e-12, 1.8e-12, 100), tail or []])
    grid, v = measure.resample(t, 3e9 * t + 0.1, 0.5e-12)
    assert grid.size == 201 and grid[0] == t[0]
    assert np.allclose(np.diff(grid), 0.5e-12, rtol=1e-9)
    assert grid[-1] == pytest.approx(100e-12, rel=1e-9)
    assert np.allclose(v, 3e9 * grid + 0.1, rtol=0, atol=1e-12)


@pytest.mark.parametrize("t, v, step", [
    ([0, 2e-12, 1e-12], [0, 1, 2], 1e-13),
    ([0, 1e-12, 2e-12], [0, np.nan, 2], 1e-13),
    ([0, 1e-12, 2e-12], [0, 1], 1e-13),
    ([0], [0], 1e-13),
    ([], [], 1e-13),
    ([0, 1e-12], [0, 1], 0),
    ([0, 1e-12], [0, 1], 3e-12),
])
def test_resample_bad_input(t, v, step):
    with pytest.raises(ValueError):
        measure.resample(t, v, step)


# ------------------------------------------------------------------------------
# Power and energy
# ------------------------------------------------------------------------------

def test_energy_constant_current():
    t = np.cumsum(np.r_[0, np.linspace(0.5e-12, 1.5e-12, 20000)])
    power = measure.average_power(t, np.full(t.size, 2e-3), 0.7, 0.13e-9, 127 * UI, 2)
    assert power == pytest.approx(1.4e-3, rel=1e-12)
    assert measure.energy_per_bit(power, 16e9) == pytest.approx(0.0875, rel=1e-12)
    assert measure.average_power(t, np.full(t.size, -2e-3), 0.7, 0.13e-9, 127 * UI, 2) == pytest.approx(-1.4e-3, rel=1e-12)


def test_energy_square_wave():
    # 3 mA and 1 mA halves, linear between samples, from a start off the grid
    period = 1e-9
    t = np.arange(1001) * period / 100
    i = np.where(np.arange(1001) % 100 < 50, 3e-3, 1e-3)
    assert measure.average_power(t, i, 0.7, 0.37e-9, period, 3) == pytest.approx(1.4e-3, rel=1e-12)


def test_energy_ramp_ends():
    # i = 1 mA/ns * t, so the mean over [0.25, 1.75] ns is its value at 1 ns
    t = np.cumsum(np.r_[0, np.linspace(1e-12, 5e-12, 700)])
    assert measure.average_power(t, 1e6 * t, 0.7, 0.25e-9, 0.5e-9, 3) == pytest.approx(0.7e-3, rel=1e-12)


def test_energy_bad_input():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full(t.size, 1e-3)
    broken = i.copy()
    broken[7] = np.nan
    cases = [
        (t, i, 0.7, 1e-9, 1e-9, 10),     # past the end
        (t, i, 0.7, -1e-9, 1e-9, 2),     # before the start
        (t, broken, 0.7, 1e-9, 1e-9, 2),
        (t[::-1], i, 0.7, 1e-9, 1e-9, 2),
        ([], [], 0.7, 1e-9, 1e-9, 2),
        (t, i, 0.7, 1e-9, 1e-9, 0),
        (t, i, 0.7, 1e-9, 0, 2),
        (t, i, 0, 1e-9, 1e-9, 2),
    ]
    for times, current, vdd, start, period, count in cases:
        with pytest.raises(ValueError):
            measure.average_power(times, current, vdd, start, period, count)
    with pytest.raises(ValueError):
        measure.energy_per_bit(1e-3, 0)
    with pytest.raises(ValueError):
        measure.energy_per_bit(np.nan, 16e9)


def test_energy_by_block_known_answer():
    # 2 mA and 1 mA blocks at 0.7 V and 16 Gb/s: 0.0875 and 0.04375 pJ/bit
    t = np.linspace(0, 10e-9, 2001)
    driver, latches = np.full(t.size, 2e-3), np.where(np.arange(t.size) % 2, 0.5e-3, 1.5e-3)
    blocks = measure.energy_by_block(t, {"driver": driver, "latches": latches}, driver + latches, 0.7,
                                     1e-9, 2e-9, 4, 16e9)
    assert blocks["driver"] == pytest.approx(0.0875, rel=1e-9)
    assert blocks["latches"] == pytest.approx(0.04375, rel=1e-3)


def test_energy_by_block_bad_input():
    t = np.linspace(0, 10e-9, 1001)
    one = np.full(t.size, 1e-3)
    with pytest.raises(ValueError):
        measure.energy_by_block(t, {"driver": one}, 2 * one, 0.7, 1e-9, 1e-9, 2, 16e9)    # a block missing
    with pytest.raises(ValueError):
        measure.energy_by_block(t, {}, one, 0.7, 1e-9, 1e-9, 2, 16e9)
    with pytest.raises(ValueError):
        measure.energy_by_block(t, {"driver": one[:-1]}, one, 0.7, 1e-9, 1e-9, 2, 16e9)
    with pytest.raises(ValueError):
        measure.energy_by_block(t, {"driver": one}, one, 0.7, 1e-9, 1e-9, 20, 16e9)
    assert measure.energy_by_block(t, {"driver": one * 0.9995}, one, 0.7, 1e-9, 1e-9, 2, 16e9)


# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

def test_peaks_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    bump = 0.7 + 0.14 * np.exp(-((t - 0.6e-9) / 20e-12) ** 2)
    flat = np.full(t.size, 0.7)
    highest = measure.peaks(t, {"ldp": bump, "mainp": flat}, 0.1e-9, 0.9e-9)
    assert highest["ldp"] == pytest.approx(0.84, abs=1e-6)
    assert highest["mainp"] == pytest.approx(0.7)
    assert measure.highest_over_supply(highest, 0.7) == ("ldp", pytest.approx(1.2))
    # a peak outside the window is not counted
    assert measure.peaks(t, {"ldp": bump}, 0.1e-9, 0.4e-9)["ldp"] == pytest.approx(0.7, abs=1e-6)


def test_peaks_bad_input():
    t = np.linspace(0, 1e-9, 101)
    v = np.full(t.size, 0.7)
    broken = v.copy()
    broken[3] = np.nan
    for signals, start, stop in (({}, 0, 1e-9), ({"ldp": broken}, 0, 1e-9), ({"ldp": v[:-1]}, 0, 1e-9),
                                 ({"ldp": v}, 0.5e-9, 0.2e-9), ({"ldp": v}, 0, 2e-9)):
        with pytest.raises(ValueError):
            measure.peaks(t, signals, start, stop)
    with pytest.raises(ValueError):
        measure.highest_over_supply({}, 0.7)
    with pytest.raises(ValueError):
        measure.highest_over_supply({"ldp": 0.8}, 0)
    with pytest.raises(ValueError):
        measure.highest_over_supply({"ldp": float("nan")}, 0.7)


# ------------------------------------------------------------------------------
# Level across select changes
# ------------------------------------------------------------------------------

def level_with_dips(dips, width=50e-12):
    """A 0.2 V level on an uneven grid with a Gaussian dip of each (time, depth in V)."""
    t = np.cumsum(np.r_[0, np.linspace(1e-12, 9e-12, 8000)])
    v = np.full(t.size, 0.2)
    for at, depth in dips:
        v -= depth * np.exp(-((t - at) / width) ** 2)
    return t, v


def test_level_deviation_known_answer_and_sign():
    # 12.5 mV down 94 ps after the first edge, 8 mV up 50 ps after the second
    t, v = level_with_dips([(10.094e-9, 12.5e-3), (20.05e-9, -8e-3)])
    found = measure.level_deviation(t, v, 2e-9, [10e-9, 20e-9], 30e-9)
    assert found.reference == pytest.approx(0.2, rel=1e-5)
    assert found.deviations == pytest.approx((-0.0625, 0.04), abs=2e-4)
    assert found.times == pytest.approx((94e-12, 50e-12), abs=10e-12)


def test_level_deviation_each_edge_keeps_its_own():
    # the larger dip is counted after whichever edge it follows
    for first, second in ((12e-3, 4e-3), (4e-3, 12e-3)):
        t, v = level_with_dips([(10.1e-9, first), (20.1e-9, second)])
        found = measure.level_deviation(t, v, 2e-9, [10e-9, 20e-9], 30e-9)
        assert found.deviations == pytest.approx((-first / 0.2, -second / 0.2), abs=2e-4)


def test_level_deviation_reference_is_the_mean_before_the_first_edge():
    # 0.1 V for the first half of the steady window and 0.3 V for the second
    t = np.linspace(0, 30e-9, 30001)
    v = np.where(t < 6e-9, 0.1, 0.3)
    found = measure.level_deviation(t, v, 2e-9, [10e-9], 30e-9)
    assert found.reference == pytest.approx(0.2, abs=1e-4)
    assert found.deviations[0] == pytest.approx(0.5, abs=1e-3)
    # a negative level keeps the deviation's sense relative to it
    assert measure.level_deviation(t, -v, 2e-9, [10e-9], 30e-9).deviations[0] == pytest.approx(0.5, abs=1e-3)


def test_level_deviation_bad_input():
    t, v = level_with_dips([])
    broken = v.copy()
    broken[40] = np.nan
    cases = [
        (t, v, 2e-9, [], 30e-9),                  # no edge
        (t, v, 2e-9, [20e-9, 10e-9], 30e-9),      # edges out of order
        (t, v, 12e-9, [10e-9], 30e-9),            # edge before the start
        (t, v, 2e-9, [10e-9], 9e-9),              # stop before the edge
        (t, v, 2e-9, [10e-9], 80e-9),             # past the waveform
        (t, broken, 2e-9, [10e-9], 30e-9),
        (t, v[:-1], 2e-9, [10e-9], 30e-9),
        (t, np.zeros(t.size), 2e-9, [10e-9], 30e-9),
        (t, v, 2e-9, ["x"], 30e-9),
    ]
    for times, level, start, edges, stop in cases:
        with pytest.raises(ValueError):
            measure.level_deviation(times, level, start, edges, stop)


# ------------------------------------------------------------------------------
# Eye diagram
# ------------------------------------------------------------------------------

def test_eye_plot_smoke(tmp_path):
    from zardo.eye_plot import plot_eye

    t, v = nrz(A * signed(BITS), 0.25)
    path = tmp_path / "eye.png"
    measured = plot_eye(path, t, v, UI, START, STOP, "synthetic NRZ", bits=MEASURED)
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (600, 400)
    assert path.stat().st_size < 100_000
    assert measured.height == pytest.approx(2 * A, abs=1e-12)
