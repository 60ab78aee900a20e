# ==============================================================================
# test_codes.py : code widths and the presets read from the RTL
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from zardo import codes, plant

RTL = Path(__file__).resolve().parents[1] / "rtl"


def rtl_copy(tmp_path, **changes):
    """The two RTL files that hold the presets, with text replaced."""
    for name in ("zardo_digital.sv", "zardo_regs.sv"):
        shutil.copy(RTL / name, tmp_path / name)
    for name, (old, new) in changes.items():
        path = tmp_path / f"{name}.sv"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return tmp_path


# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------

def test_widths_are_the_top_ports():
    top = (RTL / "zardo_digital.sv").read_text()
    for name, width in codes.WIDTHS.items():
        port = re.search(rf"output\s+logic\s*\[(\d+):0\]\s*{name}\s*,", top)
        assert port and int(port.group(1)) + 1 == width, name


def test_plant_takes_its_widths_from_the_codes():
    assert (plant.TERM_BITS, plant.SWING_BITS, plant.TRIM_BITS) == \
        (codes.WIDTHS["term"], codes.WIDTHS["swing"], codes.WIDTHS["trim"])


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------

def test_presets_name_every_tap_within_its_width():
    found = codes.presets()
    assert set(found) == {"taps0", "short", "long"}
    for preset in found.values():
        assert list(preset) == ["main", "post", "pre"]
        assert all(0 <= preset[tap] < 2 ** codes.WIDTHS[tap] for tap in preset)


def test_presets_follow_the_rtl(tmp_path):
    rtl = rtl_copy(tmp_path, zardo_digital=("SHORT_POST = 4'd5", "SHORT_POST = 4'd9"),
                   zardo_regs=("taps             <= {3'd0, 4'd0, 6'd32}", "taps <= {3'd1, 4'd2, 6'd30}"))
    found = codes.presets(rtl)
    assert found["short"]["post"] == 9
    assert found["taps0"] == {"main": 30, "post": 2, "pre": 1}
    assert found["long"] == codes.presets()["long"]


def test_a_preset_of_another_width_is_refused(tmp_path):
    rtl = rtl_copy(tmp_path, zardo_digital=("parameter logic [3:0] LONG_POST  = 4'd14",
                                            "parameter logic [4:0] LONG_POST  = 5'd14"))
    with pytest.raises(ValueError, match="long post is 5 bits wide"):
        codes.presets(rtl)


def test_a_missing_preset_tap_is_refused(tmp_path):
    rtl = rtl_copy(tmp_path, zardo_digital=("    parameter logic [2:0] SHORT_PRE  = 3'd0\n", ""))
    with pytest.raises(ValueError, match="no short preset"):
        codes.presets(rtl)


def test_missing_taps_reset_is_refused(tmp_path):
    rtl = rtl_copy(tmp_path, zardo_regs=("taps             <= {3'd0, 4'd0, 6'd32}", "taps <= 13'd32"))
    with pytest.raises(ValueError, match="no reset value of taps"):
        codes.presets(rtl)


# ------------------------------------------------------------------------------
# Tracking thresholds
# ------------------------------------------------------------------------------

def test_dead_bands_follow_the_rtl(tmp_path):
    assert codes.dead_bands() == {"term": 1, "swing": 2}
    rtl = rtl_copy(tmp_path, zardo_regs=("BAND_SWING  = 3'd2", "BAND_SWING  = 3'd5"))
    assert codes.dead_bands(rtl) == {"term": 1, "swing": 5}


def test_dead_bands_bad_rtl(tmp_path):
    for change in (("BAND_SWING  = 3'd2", "BAND_SWUNG  = 3'd2"), ("[2:0] BAND_TERM", "[3:0] BAND_TERM")):
        with pytest.raises(ValueError):
            codes.dead_bands(rtl_copy(tmp_path, zardo_regs=change))


def test_trim_threshold_sign_magnitude():
    # +3 and -3 trim steps about their centres, held at +/-31
    assert codes.trim_threshold(0, 2, True) == 2
    assert codes.trim_threshold(0, 2, False) == 32 | 2
    assert codes.trim_threshold(5, 1, False) == 4
    assert codes.trim_threshold(32 | 5, 1, False) == 32 | 6
    assert codes.trim_threshold(32 | 5, 1, True) == 32 | 4
    assert codes.trim_threshold(32 | 1, 3, True) == 2
    assert codes.trim_threshold(30, 3, True) == 31
    assert codes.trim_threshold(32 | 30, 3, False) == 32 | 31
    assert codes.trim_threshold(32, 1, True) == 1


def test_trim_threshold_bad_input():
    for centre, band in ((64, 1), (-1, 1), (3, 8), (3, -1), (True, 1), (2.0, 1)):
        with pytest.raises(ValueError):
            codes.trim_threshold(centre, band, True)
