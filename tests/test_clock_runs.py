# ==============================================================================
# test_clock_runs.py : measurements of the clock-chain and mux block runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clock_runs  # noqa: E402

PS = 1e-12


def pulse_train(period, high, cycles, step=0.5 * PS, delay=0.0, edge=10 * PS):
    """A 0/1 clock with linear edges, rising at delay + k*period and falling
    `high` seconds after each rising start."""
    t = np.arange(round(cycles * period / step)) * step
    phase = (t - delay) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return t, np.where(t < delay, 0.0, rise - fall)


# ------------------------------------------------------------------------------
# Duty and frequency
# ------------------------------------------------------------------------------

def test_duty_and_frequency_of_a_known_clock():
    t, v = pulse_train(500 * PS, 260 * PS, 6, delay=40 * PS)
    duty, frequency = clock_runs.duty_and_frequency(t, v, 0.5, 300 * PS, 3)
    assert duty == pytest.approx(52.0, abs=0.01)
    assert frequency == pytest.approx(2.0, abs=1e-4)


def test_duty_counts_from_the_first_edge_after_start():
    t, v = pulse_train(500 * PS, 240 * PS, 6)
    early, _ = clock_runs.duty_and_frequency(t, v, 0.5, 0.0, 2)
    late, _ = clock_runs.duty_and_frequency(t, v, 0.5, 1200 * PS, 2)
    assert early == pytest.approx(48.0, abs=0.01)
    assert late == pytest.approx(48.0, abs=0.01)


def test_duty_needs_enough_periods():
    t, v = pulse_train(500 * PS, 250 * PS, 3)
    with pytest.raises(ValueError):
        clock_runs.duty_and_frequency(t, v, 0.5, 0.0, 4)


def test_duty_refuses_a_stopped_or_garbled_clock():
    t = np.arange(2000) * PS
    with pytest.raises(ValueError):
        clock_runs.duty_and_frequency(t, np.zeros_like(t), 0.5, 0.0, 1)
    _, v = pulse_train(500 * PS, 250 * PS, 4, step=1 * PS)
    bad = v.copy()
    bad[700] = np.nan
    with pytest.raises(ValueError):
        clock_runs.duty_and_frequency(t, bad, 0.5, 0.0, 2)
    with pytest.raises(ValueError):
        clock_runs.duty_and_frequency(t[::-1], v, 0.5, 0.0, 2)


# ------------------------------------------------------------------------------
# Off share and settled levels
# ------------------------------------------------------------------------------

def test_off_side_share_in_either_order():
    assert clock_runs.off_side_pct(1.98e-3, 0.02e-3) == pytest.approx(1.0)
    assert clock_runs.off_side_pct(0.02e-3, 1.98e-3) == pytest.approx(1.0)
    assert clock_runs.off_side_pct(-1.98e-3, -0.02e-3) == pytest.approx(1.0)


def test_off_side_share_refuses_garbage():
    for one, other in ((0.0, 0.0), (np.nan, 1e-3), (1e-3, np.inf)):
        with pytest.raises(ValueError):
            clock_runs.off_side_pct(one, other)


def two_states(first_high):
    """A pre-driver holding one state in 0-100 ps and the other in 100-200 ps:
    high 0.70 V, low 0.30 V and 1% off share in the first, high 0.69 V, low
    0.31 V and 3% in the second."""
    t = np.arange(201) * PS
    first = t < 100 * PS
    high = np.where(first, 0.70, 0.69)
    low = np.where(first, 0.30, 0.31)
    on = np.where(first, 1.98e-3, 1.94e-3)
    off = np.where(first, 0.02e-3, 0.06e-3)
    upper = first if first_high else ~first
    vp, vn = np.where(upper, high, low), np.where(upper, low, high)
    ip, in_ = np.where(upper, off, on), np.where(upper, on, off)
    return t, vp, vn, ip, in_


@pytest.mark.parametrize("first_high", [True, False])
def test_settled_pair_keeps_the_worst_state(first_high):
    t, vp, vn, ip, in_ = two_states(first_high)
    windows = [(10 * PS, 90 * PS), (110 * PS, 190 * PS)]
    for order in (windows, windows[::-1]):
        figures = clock_runs.settled_pair(t, vp, vn, ip, in_, order, 0.70)
        assert figures["off_side_pct"] == pytest.approx(3.0)
        assert figures["high_below_vdd_mv"] == pytest.approx(10.0)
        assert figures["swing_mv"] == pytest.approx(380.0)


def test_settled_pair_refuses_garbled_input():
    t, vp, vn, ip, in_ = two_states(True)
    with pytest.raises(ValueError):
        clock_runs.settled_pair(t, vp, vn[:-1], ip, in_, [(10 * PS, 90 * PS)], 0.70)
    with pytest.raises(ValueError):
        clock_runs.settled_pair(t, vp, vn, ip, in_, [(300 * PS, 400 * PS)], 0.70)
    with pytest.raises(ValueError):
        clock_runs.settled_pair(t, vp, vn, ip, in_, [], 0.70)
    bad = ip.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        clock_runs.settled_pair(t, vp, vn, bad, in_, [(10 * PS, 90 * PS)], 0.70)


# ------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------

def test_slot_starts_follow_the_clock():
    t, v = pulse_train(125 * PS, 62.5 * PS, 8, delay=57.5 * PS, edge=10 * PS)
    starts = clock_runs.slot_starts(t, 2 * v - 1, [2, 5])
    assert starts[0] == pytest.approx(125 * PS, abs=0.1 * PS)
    assert starts[1] == pytest.approx(312.5 * PS, abs=0.1 * PS)


def test_slot_starts_refuse_a_stopped_clock():
    t = np.arange(1000) * PS
    with pytest.raises(ValueError):
        clock_runs.slot_starts(t, np.ones_like(t), [3])
