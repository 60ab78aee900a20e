# ==============================================================================
# test_logic_points.py : switching points and plant sets of the logic bench
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

from zardo.plant import Plant

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from zardo_env import comparator_residual, signed_trim, swing_switch, term_switch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PLANTS = sorted(CASES.glob("logic_*.json"))
CORNER_SETS = ("logic_tt.json", "logic_ss.json", "logic_ff.json")


def trimmed(plant, temp):
    """Trim code of the bench's search: the largest magnitude that keeps d0."""
    first = plant.compare("trim", 0, 0, 0, temp, plant.vdd_nominal)
    sign = 0 if first else 0x20
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | 1 << bit
        if plant.compare("trim", 0, 0, sign | trial, temp, plant.vdd_nominal) == first:
            magnitude = trial
    return sign | magnitude


@pytest.mark.parametrize("path", PLANTS, ids=lambda path: path.stem)
def test_switching_points_match_the_plant(path):
    plant = Plant.load(path)
    temp, vdd = plant.temp, plant.vdd_nominal
    trim = trimmed(plant, temp)
    residual = comparator_residual(plant, trim, temp)

    term = term_switch(plant, temp, vdd, residual)
    below, above = math.floor(term), math.floor(term) + 1
    assert not plant.compare("term", below, 0, trim, temp, vdd)
    assert plant.compare("term", above, 0, trim, temp, vdd)

    swing = swing_switch(plant, temp, vdd, residual)
    below, above = math.floor(swing), math.floor(swing) + 1
    assert not plant.compare("cur", 0, below, trim, temp, vdd)
    assert plant.compare("cur", 0, above, trim, temp, vdd)


@pytest.mark.parametrize("path", PLANTS, ids=lambda path: path.stem)
def test_plant_sets_keep_two_codes_to_spare(path):
    plant = Plant.load(path)
    for temp in (0.0, plant.temp, 100.0):
        for factor in (0.95, 1.0, 1.05):
            vdd = plant.vdd_nominal * factor
            assert 2 <= term_switch(plant, temp, vdd) <= 61
            assert 2 <= swing_switch(plant, temp, vdd) <= 125


@pytest.mark.parametrize("name", CORNER_SETS)
def test_corner_sets_drift_moves_the_swing_code(name):
    plant = Plant.load(CASES / name)
    vdd = plant.vdd_nominal
    moved = abs(swing_switch(plant, 100.0, vdd) - swing_switch(plant, 0.0, vdd))
    drift = abs(plant.cur_drift.factor(100.0, vdd, vdd) / plant.cur_drift.factor(0.0, vdd, vdd) - 1.0)
    assert drift >= 0.13
    assert moved >= 9


def test_trim_sign_magnitude():
    assert [signed_trim(code) for code in (0, 5, 0x20, 0x25, 0x3F)] == [0, 5, 0, -5, -31]
