# ==============================================================================
# test_drift.py : drift tour, its points and the codes held there
# ==============================================================================

import dataclasses
import json
import sys
from pathlib import Path

import pytest

from zardo.plant import Drift, Plant

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "benches")]

import calibration  # noqa: E402
import runner       # noqa: E402
from zardo_env import comparator_residual, read_points, swing_switch, term_switch, tour  # noqa: E402

TT_PLANT = ROOT / "tests" / "cases" / "logic_tt.json"
NINE = [(temp, round(0.7 * ratio, 6)) for temp in (0.0, 50.0, 100.0) for ratio in (0.95, 1.0, 1.05)]


# ------------------------------------------------------------------------------
# Tour and points
# ------------------------------------------------------------------------------

def test_tour_from_the_typical_point():
    assert tour(NINE, (25.0, 0.7), 0.7) == [
        (0.0, 0.7), (0.0, 0.665), (0.0, 0.735), (50.0, 0.735), (50.0, 0.7), (50.0, 0.665),
        (100.0, 0.665), (100.0, 0.7), (100.0, 0.735)]


@pytest.mark.parametrize("points", [NINE, NINE[::-1]], ids=["listed", "reversed"])
def test_tour_from_the_slow_point(points):
    order = tour(points, (100.0, 0.665), 0.7)
    assert order[:3] == [(100.0, 0.665), (100.0, 0.7), (100.0, 0.735)]
    assert order[-1] == (0.0, 0.735)
    assert sorted(order) == sorted(NINE)


def test_read_points():
    assert read_points("[[0, 0.665], [100.0, 0.735]]") == [(0.0, 0.665), (100.0, 0.735)]


@pytest.mark.parametrize("text", ["[]", "{}", "[[0, 0.7, 1]]", "[[0]]", '[["0", 0.7]]', "[[true, 0.7]]",
                                  "[[0, -0.7]]", "[[200, 0.7]]", "[0, 0.7]", "[[0, 0.7]"])
def test_read_points_refuses_garbled(text):
    with pytest.raises(ValueError):
        read_points(text)


# ------------------------------------------------------------------------------
# Codes held at the points, on the logic under Icarus
# ------------------------------------------------------------------------------

def test_held_codes_sit_at_the_switching_points(tmp_path):
    plant = Plant.load(TT_PLANT)
    codes, calibrated = calibration.tracked_codes(TT_PLANT, tmp_path, NINE)
    assert list(codes) == NINE
    assert (calibrated["term"], calibrated["swing"]) == (29, 59)
    for (temp, vdd), held in codes.items():
        residual = comparator_residual(plant, calibrated["trim"], temp)
        assert abs(held["term"] - term_switch(plant, temp, vdd, residual)) <= 1.5, (temp, vdd, held)
        assert abs(held["swing"] - swing_switch(plant, temp, vdd, residual)) <= 1.5, (temp, vdd, held)

    # The swing code falls with supply and rises with temperature on this plant
    assert codes[(0.0, 0.735)]["swing"] < codes[(0.0, 0.7)]["swing"] < codes[(0.0, 0.665)]["swing"]
    assert codes[(100.0, 0.7)]["swing"] - codes[(0.0, 0.7)]["swing"] >= 15


def test_a_point_beyond_the_swing_range_fails(tmp_path, monkeypatch):
    # A steeper current drift puts the swing code past 127 at 100 C and 0.665 V
    plant = dataclasses.replace(Plant.load(TT_PLANT), cur_drift=Drift(t1=-0.005, v1=2.0))
    assert 20 < swing_switch(plant, plant.temp, plant.vdd_nominal) < 100
    assert swing_switch(plant, 100.0, 0.665) > 130
    plant_file = tmp_path / "plant.json"
    plant.save(plant_file)

    result = runner.run_cases(["drift"], plant_file, tmp_path / "run", points=NINE)["drift"]
    assert not result["passed"]
    assert result["drift_swing_code_max"] == 127

    monkeypatch.setattr(runner, "run_cases", lambda *arguments, **options: {"drift": result})
    with pytest.raises(calibration.spice.SimulationError, match="drift case did not pass"):
        calibration.tracked_codes(plant_file, tmp_path / "again", NINE)


def test_a_noisy_comparator_never_settles(tmp_path):
    # 8 mV rms against dead bands of 2 and 4 mV: bring-up ends, the codes keep moving
    plant = dataclasses.replace(Plant.load(TT_PLANT), noise_v=0.008)
    plant_file = tmp_path / "plant.json"
    plant.save(plant_file)

    result = runner.run_cases(["drift"], plant_file, tmp_path / "run", points=NINE)["drift"]
    assert not result["passed"]
    assert result["drift_unsettled"] >= 1 and result["drift_settle_rounds_max"] == 128
    assert 0 < result["drift_term_code_min"] and result["drift_term_code_max"] < 63
    assert 0 < result["drift_swing_code_min"] and result["drift_swing_code_max"] < 127


def test_a_point_not_held_fails(tmp_path, monkeypatch):
    held = [{"temp": temp, "vdd": vdd, "term": 30, "swing": 60} for temp, vdd in NINE[1:]]
    result = {"passed": True, "drift_points": held, "drift_calibrated": {"term": 30, "swing": 60, "trim": 2}}
    monkeypatch.setattr(runner, "run_cases", lambda *arguments, **options: {"drift": json.loads(json.dumps(result))})
    with pytest.raises(calibration.spice.SimulationError, match="held 0 codes"):
        calibration.tracked_codes(TT_PLANT, tmp_path, NINE)
