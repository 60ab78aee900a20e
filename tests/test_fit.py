# ==============================================================================
# test_fit.py : plant fit against plants with known parameters
# ==============================================================================

import copy
import math

import numpy as np
import pytest

from zardo import fit, plant

VDD = 0.700


def known(cur_t1=-8e-4, term_t1=2e-4):
    return plant.Plant(corner="tt_0v700_25c", vdd_nominal=VDD,
                       term_drift=plant.Drift(t1=term_t1, t2=1e-6, v1=0.1),
                       cur_drift=plant.Drift(t1=cur_t1, t2=2e-6, v1=0.5),
                       offset_v=3e-3, offset_t1=2e-5, trim_lsb_v=2.5e-3)


def test_known_plant_comes_back():
    source = known()
    fitted, residual = fit.plant_from_sweeps("tt_0v700_25c", VDD, *fit.sweeps_from_plant(source))
    for name in ("term_slope", "term_offset", "cur_slope", "cur_offset", "offset_v", "offset_t1", "trim_lsb_v"):
        assert getattr(fitted, name) == pytest.approx(getattr(source, name), rel=1e-9, abs=1e-12)
    for name in ("t1", "t2", "v1"):
        assert getattr(fitted.term_drift, name) == pytest.approx(getattr(source.term_drift, name), rel=1e-6)
        assert getattr(fitted.cur_drift, name) == pytest.approx(getattr(source.cur_drift, name), rel=1e-6)
    assert fitted.temp == 25.0
    assert residual["term"] < 1e-6 and residual["swing"] < 1e-6
    first, last = residual["swing_codes"]
    assert first <= fit.ideal_swing_code(source, 50.0, VDD) <= last


def test_fifteen_percent_drift_moves_swing_code_nine_lsbs():
    # factor(100 C) / factor(0 C) = 1.15 with t2 = 0
    t1 = 0.15 / (50 * 2.15)
    source = plant.Plant(corner="tt_0v700_25c", vdd_nominal=VDD, cur_drift=plant.Drift(t1=t1), term_drift=plant.Drift())
    fitted, _ = fit.plant_from_sweeps("tt_0v700_25c", VDD, *fit.sweeps_from_plant(source))
    cold, hot = fit.ideal_swing_code(fitted, 0.0, VDD), fit.ideal_swing_code(fitted, 100.0, VDD)
    assert cold - hot >= 9
    # 128 codes of current at the centre, scaled by 1/1.07 and 1/0.93
    assert cold - hot == pytest.approx(128 / 0.930233 - 128 / 1.069767, rel=1e-3)


def test_zero_drift_raises():
    source = plant.Plant(corner="tt_0v700_25c", vdd_nominal=VDD)
    with pytest.raises(ValueError, match="no drift"):
        fit.plant_from_sweeps("tt_0v700_25c", VDD, *fit.sweeps_from_plant(source))
    small = known(cur_t1=2e-5, term_t1=1e-5)
    small.cur_drift.t2 = small.term_drift.t2 = 0.0
    with pytest.raises(ValueError, match="no drift"):
        fit.plant_from_sweeps("tt_0v700_25c", VDD, *fit.sweeps_from_plant(small))


@pytest.mark.parametrize("bump", [0.5, -0.5])
def test_residual_in_lsbs_either_sign(bump):
    source = known()
    sweeps, comparator = fit.sweeps_from_plant(source)
    centre = sweeps[(50.0, VDD)]
    code = int(round(fit.ideal_swing_code(source, 50.0, VDD)))
    lsb = source.cur_slope * plant.RCAL
    centre["cur_zq"] = centre["cur_zq"].copy()
    centre["cur_zq"][code] += bump * lsb
    _, residual = fit.plant_from_sweeps("tt_0v700_25c", VDD, sweeps, comparator)
    assert 0.4 < residual["swing"] < 0.5
    assert residual["term"] < 1e-6


def test_garbled_sweeps_raise():
    sweeps, comparator = fit.sweeps_from_plant(known())
    cases = []

    missing = dict(sweeps)
    del missing[(100.0, round(VDD * 1.05, 6))]
    cases.append((missing, comparator))

    short = copy.deepcopy(sweeps)
    short[(0.0, VDD)]["term_zq"] = short[(0.0, VDD)]["term_zq"][:63]
    cases.append((short, comparator))

    infinite = copy.deepcopy(sweeps)
    infinite[(50.0, VDD)]["cur_zq"][40] = math.inf
    cases.append((infinite, comparator))

    # Codes not run read NaN: four codes left at one point are too few
    sparse = copy.deepcopy(sweeps)
    sparse[(0.0, VDD)]["term_zq"][4:] = math.nan
    cases.append((sparse, comparator))

    no_vmid = copy.deepcopy(sweeps)
    del no_vmid[(0.0, VDD)]["vmid"]
    cases.append((no_vmid, comparator))

    no_offset = copy.deepcopy(comparator)
    del no_offset[(50.0, VDD)]["offset_mv"]
    cases.append((sweeps, no_offset))

    flat = copy.deepcopy(sweeps)
    for point in flat.values():
        point["cur_zq"] = np.full(128, 0.45)
    cases.append((flat, comparator))

    for broken_sweeps, broken_comparator in cases:
        with pytest.raises(ValueError):
            fit.plant_from_sweeps("tt_0v700_25c", VDD, broken_sweeps, broken_comparator)


def test_sweeps_with_codes_not_run():
    # Every other code run, as the benches do near the working code, gives the same plant
    plant = known()
    sweeps, comparator = fit.sweeps_from_plant(plant)
    full, _ = fit.plant_from_sweeps("tt_0v700_25c", VDD, sweeps, comparator)
    for point in sweeps.values():
        point["term_zq"][1::2] = math.nan
        point["cur_zq"][1::2] = math.nan
    sparse, _ = fit.plant_from_sweeps("tt_0v700_25c", VDD, sweeps, comparator)
    assert sparse.cur_slope == pytest.approx(full.cur_slope, rel=1e-6)
    assert sparse.term_offset == pytest.approx(full.term_offset, rel=1e-6)
    assert sparse.cur_drift.t1 == pytest.approx(full.cur_drift.t1, rel=1e-6)


def test_comparator_at_the_nominal_supply_only():
    # The plant's comparator has no supply term, so the supply points are not needed,
    # and a missing nominal point still fails
    plant = known()
    sweeps, comparator = fit.sweeps_from_plant(plant)
    full, _ = fit.plant_from_sweeps("tt_0v700_25c", VDD, sweeps, comparator)
    nominal = {point: figures for point, figures in comparator.items() if math.isclose(point[1], VDD)}
    assert len(nominal) == 3
    fitted, _ = fit.plant_from_sweeps("tt_0v700_25c", VDD, sweeps, nominal)
    assert fitted.offset_v == pytest.approx(full.offset_v, abs=1e-9)
    assert fitted.offset_t1 == pytest.approx(full.offset_t1, abs=1e-12)
    assert fitted.trim_lsb_v == pytest.approx(plant.trim_lsb_v, rel=1e-6)
    del nominal[(100.0, VDD)]
    with pytest.raises(ValueError):
        fit.plant_from_sweeps("tt_0v700_25c", VDD, sweeps, nominal)


@pytest.mark.parametrize("centre", [(0.0, VDD), (25.0, VDD), (100.0, round(VDD * 0.95, 6))])
def test_centre_at_the_corners_point(centre):
    # A known plant comes back whichever point the line is fitted at, the
    # corner's own (25 C here) included beside the nine drift points
    plant = known()
    sweeps, comparator = fit.sweeps_from_plant(plant)
    extra, extra_comparator = fit.sweeps_from_plant(plant, temps=(25.0,), vdd_ratios=(1.0,))
    sweeps |= extra
    comparator |= extra_comparator
    fitted, _ = fit.plant_from_sweeps("tt_0v700_25c", VDD, sweeps, comparator, centre=centre)
    assert fitted.cur_slope == pytest.approx(plant.cur_slope, rel=1e-6)
    assert fitted.cur_offset == pytest.approx(plant.cur_offset, rel=1e-6)
    assert fitted.cur_drift.t1 == pytest.approx(plant.cur_drift.t1, rel=1e-6)
    assert fitted.term_drift.t1 == pytest.approx(plant.term_drift.t1, rel=1e-6)


# ------------------------------------------------------------------------------
# One point alone, for a bring-up at a temperature end
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [0.0, 100.0])
def test_point_plant_holds_the_source_at_its_point(temp):
    source = known()
    sweeps, comparator = fit.sweeps_from_plant(source)
    point = (temp, VDD)
    fitted, residual = fit.plant_at_point("tt_0v700_25c", VDD, sweeps[point], comparator[point], point)
    assert fitted.temp == temp
    assert fitted.term_slope == pytest.approx(source.term_slope * source.term_drift.factor(temp, VDD, VDD), rel=1e-9)
    assert fitted.cur_slope == pytest.approx(source.cur_slope * source.cur_drift.factor(temp, VDD, VDD), rel=1e-9)
    assert fitted.term_offset == pytest.approx(source.term_offset, rel=1e-9)
    assert fitted.cur_offset == pytest.approx(source.cur_offset, rel=1e-9)
    assert fitted.offset_v == pytest.approx(source.offset_v + source.offset_t1 * (temp - plant.T_CENTRE), rel=1e-9)
    assert fitted.offset_t1 == 0.0 and fitted.term_drift.t1 == 0.0 and fitted.cur_drift.v1 == 0.0
    for ideal in (fit.ideal_swing_code, fit.ideal_term_code):
        assert ideal(fitted, temp, VDD) == pytest.approx(ideal(source, temp, VDD), abs=1e-6)
    assert residual["term"] < 1e-6 and residual["swing"] < 1e-6


def test_point_plant_tells_the_cold_end_from_the_hot_end():
    # the swing code falls from 0 C to 100 C with cur_t1 < 0 only if each end is read at its own point
    source = known()
    sweeps, comparator = fit.sweeps_from_plant(source)
    codes = []
    for temp in (0.0, 100.0):
        point = (temp, VDD)
        fitted, _ = fit.plant_at_point("tt_0v700_25c", VDD, sweeps[point], comparator[point], point)
        codes.append(fit.ideal_swing_code(fitted, temp, VDD))
    assert codes[0] - codes[1] == pytest.approx(fit.ideal_swing_code(source, 0.0, VDD)
                                                - fit.ideal_swing_code(source, 100.0, VDD), abs=1e-6)
    assert codes[0] < codes[1]


def test_point_plant_refuses_garbled_input():
    sweeps, comparator = fit.sweeps_from_plant(known())
    point = (0.0, VDD)
    with pytest.raises(ValueError, match="no cur_zq"):
        fit.plant_at_point("tt_0v700_25c", VDD, {k: v for k, v in sweeps[point].items() if k != "cur_zq"},
                           comparator[point], point)
    with pytest.raises(ValueError, match="trim_lsb_mv"):
        fit.plant_at_point("tt_0v700_25c", VDD, sweeps[point], {"offset_mv": 1.0}, point)
    sparse = dict(sweeps[point], term_zq=np.full(64, np.nan))
    with pytest.raises(ValueError, match="fewer than"):
        fit.plant_at_point("tt_0v700_25c", VDD, sparse, comparator[point], point)
