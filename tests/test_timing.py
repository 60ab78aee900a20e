# ==============================================================================
# test_timing.py : crossings, windows and edge times
# ==============================================================================

import math

import numpy as np
import pytest

from zardo import timing

PS = 1e-12


def trapezoid_clock(period, edge, cycles, step=0.25 * PS, delay=0.0):
    """A 0/1 clock with linear edges of `edge` 0-100%, each starting at
    delay + k*period (rising) and half a period later (falling)."""
    t = np.arange(round(cycles * period / step)) * step
    phase = (t - delay) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return t, rise - fall


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_of_a_known_clock():
    t, v = trapezoid_clock(125 * PS, 10 * PS, 4, delay=20 * PS)
    rising = timing.crossings(t, v, 0.5, True)
    falling = timing.crossings(t, v, 0.5, False)
    assert np.allclose(rising, 25 * PS + 125 * PS * np.arange(0, 4), atol=0.01 * PS)
    assert np.allclose(falling, 87.5 * PS + 125 * PS * np.arange(0, 4), atol=0.01 * PS)
    both = timing.all_crossings(t, v, 0.5)
    assert both.size == rising.size + falling.size
    assert np.all(np.diff(both) > 0)


def test_crossing_interpolates_between_points():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 1.0])
    assert timing.crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert timing.crossings(t, v, 0.25, False).size == 0


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0], [0, 1, 0]),
    ([0.0, 2.0, 1.0], [0, 1, 0]),
    ([0.0, 1.0, 2.0], [0, np.nan, 0]),
    ([0.0], [0]),
    ([0.0, 1.0], [0, 1, 2]),
])
def test_garbled_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        timing.crossings(t, v, 0.5)


# ------------------------------------------------------------------------------
# Interface windows
# ------------------------------------------------------------------------------

def test_window_margins_known_answer():
    # Data edges every 100 ps at 10 ps; samples 30 ps later
    data = 10 * PS + 100 * PS * np.arange(6)
    samples = 40 * PS + 100 * PS * np.arange(5)
    setup, hold = timing.window_margins(data, samples)
    assert setup == pytest.approx(30 * PS)
    assert hold == pytest.approx(70 * PS)


@pytest.mark.parametrize("early_first", [True, False])
def test_window_margins_take_the_worst_in_either_order(early_first):
    data = np.array([0, 100, 200, 300]) * PS
    samples = np.array([40, 180]) * PS if early_first else np.array([120, 240]) * PS
    setup, hold = timing.window_margins(data, samples)
    if early_first:
        assert (setup, hold) == pytest.approx((40 * PS, 20 * PS))
    else:
        assert (setup, hold) == pytest.approx((20 * PS, 60 * PS))


def test_window_margins_need_edges_on_both_sides():
    with pytest.raises(ValueError):
        timing.window_margins([100 * PS], [50 * PS])
    with pytest.raises(ValueError):
        timing.window_margins([200 * PS, 100 * PS], [150 * PS])


def test_phase_margins_known_answer():
    # Phase held from 50 to 110 ps each 125 ps; data moves 5 ps after it ends
    opens = 50 * PS + 125 * PS * np.arange(3)
    closes = 110 * PS + 125 * PS * np.arange(3)
    data = 115 * PS + 125 * PS * np.arange(-1, 3)
    setup, hold = timing.phase_margins(data, opens, closes)
    assert setup == pytest.approx(60 * PS)
    assert hold == pytest.approx(5 * PS)


def test_phase_margins_swapped_phase_shows():
    # The same data against the other phase has an edge inside every phase
    opens = 110 * PS + 125 * PS * np.arange(3)
    closes = 175 * PS + 125 * PS * np.arange(3)
    data = 115 * PS + 125 * PS * np.arange(-1, 3)
    assert timing.phase_margins(data, opens, closes) == (-math.inf, -math.inf)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_delay_after_reference():
    references = np.array([0, 62.5, 125, 187.5]) * PS
    edges = references[:3] + 12 * PS
    assert timing.delay_after(edges, references) == pytest.approx(12 * PS)
    with pytest.raises(ValueError):
        timing.delay_after([-5 * PS], references)


@pytest.mark.parametrize("edge_ps", [8.0, 16.0])
def test_rise_time_of_linear_edges(edge_ps):
    # 0-100% edge of E gives 20-80% of 0.6 E
    t, v = trapezoid_clock(125 * PS, edge_ps * PS, 4)
    rise = timing.rise_time(t, 2 * v - 1, 2.0, 62.5 * PS)
    assert rise == pytest.approx(0.6 * edge_ps * PS, rel=0.01)


def test_rise_time_needs_a_swing_and_an_edge():
    t, v = trapezoid_clock(125 * PS, 10 * PS, 2)
    with pytest.raises(ValueError):
        timing.rise_time(t, v, 0.0, 62.5 * PS)
    with pytest.raises(ValueError):
        timing.rise_time(t, 0 * v, 1.0, 62.5 * PS)
