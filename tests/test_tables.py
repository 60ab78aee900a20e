# ==============================================================================
# test_tables.py : known answers from the committed device tables
# ==============================================================================

import math

import numpy as np
import pytest

from zardo_sim import tables
from zardo_sim.tables import TableError

CORNERS = ("tt_0v700_25c", "ss_0v665_100c", "ff_0v735_0c")
VDD = {"tt_0v700_25c": 0.700, "ss_0v665_100c": 0.665, "ff_0v735_0c": 0.735}
DEVICES = [f"{polarity}_{flavour}" for polarity in ("nmos", "pmos") for flavour in ("rvt", "lvt", "slvt")]


# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, vgs, current", [
    ("nmos_slvt", 0.40, 16.25),
    ("nmos_slvt", 0.70, 41.96),
    ("nmos_lvt", 0.40, 10.2),
    ("pmos_slvt", 0.40, 12.18),
    ("pmos_slvt", 0.70, 34.23),
])
def test_typical_current_per_fin(device, vgs, current):
    measured = tables.device_value("tt_0v700_25c", device, "id_ua", vgs, vds=0.35)
    assert measured == pytest.approx(current, rel=0.02)


def test_typical_slvt_transconductance():
    # 99 uS per fin at 0.40 V, so gm/ID is about 6.1 per volt
    assert tables.device_value("tt_0v700_25c", "nmos_slvt", "gm_us", 0.40, vds=0.35) == pytest.approx(99.27, rel=0.02)
    assert tables.device_value("tt_0v700_25c", "nmos_slvt", "gm_id_per_v", 0.40, vds=0.35) == pytest.approx(6.108, rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_curves_are_consistent(corner, device):
    for vds in ("half", "full"):
        curves = tables.device_curves(corner, device, vds)
        assert curves["vgs_v"][0] == pytest.approx(0.100)
        assert curves["vgs_v"][-1] == pytest.approx(VDD[corner])
        assert np.all(curves["id_ua"] > 0) and np.all(np.diff(curves["id_ua"]) > 0)
        assert np.all(np.diff(curves["gm_id_per_v"]) <= 0)
        assert curves["gm_id_per_v"][-1] < 0.5 * curves["gm_id_per_v"][0]

        # Derived columns agree with their parts to the four printed digits
        gm = curves["gm_us"]
        assert curves["gm_id_per_v"] == pytest.approx(gm / curves["id_ua"], rel=2e-3)
        assert curves["gain"] == pytest.approx(gm / curves["gds_us"], rel=2e-3)
        assert curves["ft_ghz"] == pytest.approx(gm * 1e-6 / (2 * math.pi * curves["cgg_af"] * 1e-18) * 1e-9, rel=2e-3)

    half, full = tables.device_curves(corner, device, "half"), tables.device_curves(corner, device, "full")
    assert np.all(full["id_ua"] >= half["id_ua"])
    assert full["gds_us"][-1] < half["gds_us"][-1]


def test_gate_capacitance_is_tens_of_attofarads():
    cgg = tables.device_value("tt_0v700_25c", "nmos_slvt", "cgg_af", 0.45, vds=0.35)
    assert 30 < cgg < 80


@pytest.mark.parametrize("device", DEVICES)
def test_corners_order_the_current(device):
    at = {corner: tables.device_value(corner, device, "id_ua", 0.45, "half") for corner in CORNERS}
    assert at["ss_0v665_100c"] < at["tt_0v700_25c"] < at["ff_0v735_0c"]


# ------------------------------------------------------------------------------
# Inverter delays
# ------------------------------------------------------------------------------

def test_inverter_delays_order_by_corner_and_flavour():
    delays = tables.inverter_delays()
    assert set(delays) == {(corner, flavour) for corner in CORNERS for flavour in ("rvt", "lvt", "slvt")}
    for flavour in ("rvt", "lvt", "slvt"):
        tt, ss, ff = (delays[(corner, flavour)]["tp_ps"] for corner in CORNERS)
        assert ss > tt > ff
    for corner in CORNERS:
        assert delays[(corner, "rvt")]["tp_ps"] > delays[(corner, "lvt")]["tp_ps"] > delays[(corner, "slvt")]["tp_ps"]
        assert delays[(corner, "slvt")]["vdd_v"] == pytest.approx(VDD[corner])
    assert delays[("tt_0v700_25c", "slvt")]["tp_ps"] == pytest.approx(6.09, rel=0.05)


# ------------------------------------------------------------------------------
# Reader errors
# ------------------------------------------------------------------------------

def copy_tables(target):
    for path in tables.TABLES.glob("*.csv"):
        (target / path.name).write_text(path.read_text())


def test_missing_file_raises(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.device_curves("tt_0v700_25c", "nmos_slvt", folder=tmp_path)
    with pytest.raises(TableError, match="missing"):
        tables.inverter_delays(folder=tmp_path)


def test_garbled_rows_raise(tmp_path):
    copy_tables(tmp_path)
    path = tmp_path / "devices_tt_0v700_25c.csv"
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("nmos_slvt,"))

    for garbled in (lines[row] + ",1", lines[row].replace(",", ",x", 1), ",".join(lines[row].split(",")[:-1] + [""])):
        path.write_text("\n".join(lines[:row] + [garbled] + lines[row + 1:]) + "\n")
        with pytest.raises(TableError):
            tables.device_curves("tt_0v700_25c", "nmos_slvt", folder=tmp_path)


def test_hand_edited_file_raises(tmp_path):
    copy_tables(tmp_path)
    path = tmp_path / "inverter_delay.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(TableError, match="comment line"):
        tables.inverter_delays(folder=tmp_path)


def test_unknown_bias_raises():
    with pytest.raises(TableError):
        tables.device_curves("tt_0v700_25c", "nmos_slvt", vds=0.5)
    with pytest.raises(TableError):
        tables.device_value("tt_0v700_25c", "nmos_slvt", "id_ua", 0.05)
