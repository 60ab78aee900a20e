# ==============================================================================
# test_driver_runs.py : known answers for the output-stage measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import driver_runs  # noqa: E402


# ------------------------------------------------------------------------------
# De-emphasis
# ------------------------------------------------------------------------------

def ideal_levels():
    """Levels of an ideal stage: main 32 - p and post p units, 12.5 mV a unit."""
    posts = np.arange(16)
    return 12.5e-3 * (32 - 2 * posts), 12.5e-3 * np.full(16, 32.0)


def test_deemphasis_known_answer():
    steady, transition = ideal_levels()
    found = driver_runs.deemphasis(steady, transition)
    expected = [round(20 * math.log10(32 / (32 - 2 * post)), 2) for post in range(16)]
    assert found["deemph_db"] == expected
    assert found["deemph_min_db"] == 0.0
    assert found["deemph_max_db"] == pytest.approx(24.08)
    assert found["deemph_reversals"] == 0


def test_deemphasis_prints_no_negative_zero():
    found = driver_runs.deemphasis([0.4, 0.3], [0.4 * (1 - 1e-9), 0.4])
    assert math.copysign(1.0, found["deemph_db"][0]) == 1.0


def test_deemphasis_counts_reversals_and_flat_steps():
    steady, transition = ideal_levels()
    steady = steady.copy()
    steady[5] = steady[4]             # flat step 4 -> 5
    steady[9] = steady[7]             # step 8 -> 9 falls
    found = driver_runs.deemphasis(steady, transition)
    assert found["deemph_reversals"] == 2


def test_deemphasis_of_negative_levels():
    steady, transition = ideal_levels()
    assert driver_runs.deemphasis(-steady, -transition) == driver_runs.deemphasis(steady, transition)


@pytest.mark.parametrize("steady, transition", [
    ([0.4, 0.3], [0.4]),
    ([0.4, 0.0], [0.4, 0.4]),
    ([0.4, -0.3], [0.4, 0.4]),
    ([0.4, float("nan")], [0.4, 0.4]),
    ([0.4], [0.4]),
])
def test_deemphasis_refuses_garbled_levels(steady, transition):
    with pytest.raises(ValueError):
        driver_runs.deemphasis(steady, transition)


# ------------------------------------------------------------------------------
# Swing and worst values
# ------------------------------------------------------------------------------

def pads(p1, n1, p0, n0):
    return {"pad_p_d1": p1, "pad_n_d1": n1, "pad_p_d0": p0, "pad_n_d0": n0}


def test_swing_known_answer():
    assert driver_runs.swing_of(pads(0.70, 0.50, 0.50, 0.70)) == pytest.approx(0.400)


def test_swing_refuses_states_apart():
    with pytest.raises(ValueError):
        driver_runs.swing_of(pads(0.70, 0.50, 0.52, 0.70))


def test_worst_magnitude_either_order():
    assert driver_runs.worst_magnitude([0.5, -1.5, 1.0]) == 1.5
    assert driver_runs.worst_magnitude([1.0, -1.5, 0.5]) == 1.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_worst_magnitude_refuses_garbled(values):
    with pytest.raises(ValueError):
        driver_runs.worst_magnitude(values)


# ------------------------------------------------------------------------------
# Successive approximation on a sweep
# ------------------------------------------------------------------------------

def test_search_code_known_answer():
    measured = 0.40 + 0.001 * np.arange(64)
    assert driver_runs.search_code(measured, 0.4305) == 30
    assert driver_runs.search_code(measured, 0.3) == 0
    assert driver_runs.search_code(measured, 0.5) == 63


@pytest.mark.parametrize("measured", [np.arange(63.0), np.array([0.1, float("nan")]), np.zeros((2, 2))])
def test_search_code_refuses_garbled(measured):
    with pytest.raises(ValueError):
        driver_runs.search_code(measured, 0.1)


# ------------------------------------------------------------------------------
# Termination step
# ------------------------------------------------------------------------------

def ramp(t, at, rising):
    """A 10 ps full-swing edge centred on at, 0 to 1 or 1 to 0."""
    up = np.clip((t - at) / 10e-12 + 0.5, 0.0, 1.0)
    return up if rising else 1.0 - up


def test_switching_spread_known_answer():
    t = np.linspace(0, 1e-9, 2001)
    waves = [ramp(t, 400e-12, True), ramp(t, 430e-12, False), ramp(t, 415e-12, True)]
    assert driver_runs.switching_spread(t, waves, 0.5, 300e-12, 900e-12) == pytest.approx(30e-12, abs=0.5e-12)
    reordered = [waves[1], waves[2], waves[0]]
    assert driver_runs.switching_spread(t, reordered, 0.5, 300e-12, 900e-12) == pytest.approx(30e-12, abs=0.5e-12)


def test_switching_spread_refuses_a_bit_that_never_switches():
    t = np.linspace(0, 1e-9, 2001)
    with pytest.raises(ValueError):
        driver_runs.switching_spread(t, [ramp(t, 400e-12, True), np.zeros_like(t)], 0.5, 300e-12, 900e-12)


def test_switching_spread_refuses_a_glitch():
    t = np.linspace(0, 1e-9, 2001)
    glitch = ramp(t, 400e-12, True) * ramp(t, 500e-12, False) + ramp(t, 600e-12, True)
    with pytest.raises(ValueError):
        driver_runs.switching_spread(t, [ramp(t, 400e-12, True), glitch], 0.5, 300e-12, 900e-12)


def test_largest_excursion_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    level = 0.4 - 0.04 * np.exp(-((t - 500e-12) / 20e-12) ** 2)
    assert driver_runs.largest_excursion(t, level, 300e-12, 900e-12) == pytest.approx(10.0, rel=1e-3)
    assert driver_runs.largest_excursion(t, -level, 300e-12, 900e-12) == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-12, 500e-12), (500e-12, 2e-9), (600e-12, 500e-12)])
def test_largest_excursion_refuses_windows_outside(start, stop):
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        driver_runs.largest_excursion(t, np.full_like(t, 0.4), start, stop)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

def test_mismatch_draws_repeat_and_scale():
    devices = [("a", 1), ("b", 400)]
    first = driver_runs.mismatch_draws(11, devices)
    assert first == driver_runs.mismatch_draws(11, devices)
    generator = np.random.default_rng(11)
    assert first["a"] == pytest.approx(generator.normal(0.0, 15e-3))
    assert first["b"] == pytest.approx(generator.normal(0.0, 15e-3 / 20))
    assert len(set(driver_runs.MISMATCH_SEEDS)) >= 16


# ------------------------------------------------------------------------------
# Swing DAC range
# ------------------------------------------------------------------------------

def test_dac_range_known_answer():
    low, high = driver_runs.dac_range(3.0e-3, 6.0e-3, 9.0e-3)
    assert low == pytest.approx(0.5)
    assert high == pytest.approx(1.5)


def test_dac_range_at_an_end_of_the_codes():
    assert driver_runs.dac_range(4.0e-3, 4.0e-3, 8.0e-3) == pytest.approx((1.0, 2.0))
    assert driver_runs.dac_range(4.0e-3, 8.0e-3, 8.0e-3) == pytest.approx((0.5, 1.0))


@pytest.mark.parametrize("bottom, working, top", [
    (6.0e-3, 3.0e-3, 9.0e-3),
    (3.0e-3, 9.5e-3, 9.0e-3),
    (5.0e-3, 5.0e-3, 5.0e-3),
    (0.0, 6.0e-3, 9.0e-3),
    (-3.0e-3, 6.0e-3, 9.0e-3),
    (3.0e-3, float("nan"), 9.0e-3),
    (3.0e-3, 6.0e-3, float("inf")),
])
def test_dac_range_refuses_garbled_currents(bottom, working, top):
    with pytest.raises(ValueError):
        driver_runs.dac_range(bottom, working, top)


# ------------------------------------------------------------------------------
# Mismatch run, each seed alone after the whole deck fails
# ------------------------------------------------------------------------------

class FakeSetup:
    vdd = 0.7


def fake_mismatch(monkeypatch, fail_whole, fail_seed=None):
    names = []

    def run_deck(deck, folder, name, setup, **options):
        names.append(name)
        if name == "replica_mismatch" and fail_whole:
            raise driver_runs.spice.SimulationError("operating point failed")
        if fail_seed is not None and name == f"replica_mismatch_seed{fail_seed}":
            raise driver_runs.spice.SimulationError("operating point failed")
        lines = ["probe_current = 2e-4", "probe_reference = 1e-4", "replica_to_output_pct_error_nominal = 0.5"]
        for seed in (3, 5):
            if name in ("replica_mismatch", f"replica_mismatch_seed{seed}"):
                lines.append(f"replica_to_output_pct_error_seed{seed} = {0.5 + (1.5 if seed == 3 else -2.5)}")
        return "\n".join(lines)

    monkeypatch.setattr(driver_runs, "run_deck", run_deck)
    monkeypatch.setattr(driver_runs, "instance_fins", lambda setup, names: {name: 4 for name in names})
    return names


def test_mismatch_whole_deck(monkeypatch, tmp_path):
    names = fake_mismatch(monkeypatch, fail_whole=False)
    found = driver_runs.mismatch_rows(tmp_path, FakeSetup(), 20, 60, seeds=(3, 5))
    assert names == ["replica_mismatch"]
    assert found == {"replica_mismatch_pct": pytest.approx(2.5), "replica_mismatch_seeds": 2}


def test_mismatch_seeds_alone_after_whole_deck_fails(monkeypatch, tmp_path):
    names = fake_mismatch(monkeypatch, fail_whole=True)
    found = driver_runs.mismatch_rows(tmp_path, FakeSetup(), 20, 60, seeds=(5, 3))
    assert names == ["replica_mismatch", "replica_mismatch_nominal", "replica_mismatch_seed5", "replica_mismatch_seed3"]
    assert found == {"replica_mismatch_pct": pytest.approx(2.5), "replica_mismatch_seeds": 2}


def test_mismatch_seed_that_fails_alone_stops_the_row(monkeypatch, tmp_path):
    fake_mismatch(monkeypatch, fail_whole=True, fail_seed=5)
    with pytest.raises(driver_runs.spice.SimulationError):
        driver_runs.mismatch_rows(tmp_path, FakeSetup(), 20, 60, seeds=(3, 5))
