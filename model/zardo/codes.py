# ==============================================================================
# codes.py : code widths and tap presets of the slice
# ==============================================================================
"""Widths of the slice's code words, and the tap presets as the RTL holds
them: the long and short presets from the top's parameters, and the taps
from their register's reset value."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL  = ROOT / "rtl"

WIDTHS = {"pre": 3, "main": 6, "post": 4, "term": 6, "swing": 7, "trim": 6}

TAPS = ("main", "post", "pre")
_PARAMETER = re.compile(r"parameter\s+logic\s*\[(\d+):0\]\s*(LONG|SHORT)_(MAIN|POST|PRE)\s*=\s*(\d+)'d(\d+)")
_TAPS_RESET = re.compile(r"\btaps\s*<=\s*\{\s*(\d+)'d(\d+)\s*,\s*(\d+)'d(\d+)\s*,\s*(\d+)'d(\d+)\s*\}")


def _checked(name, tap, widths, value):
    """A preset's tap value, its declared widths checked against WIDTHS."""
    for width in widths:
        if int(width) != WIDTHS[tap]:
            raise ValueError(f"the RTL's {name} {tap} is {int(width)} bits wide, not {WIDTHS[tap]}")
    return int(value)


def presets(rtl=RTL):
    """{"taps0", "short", "long": {"main", "post", "pre"}}, read from
    zardo_digital.sv and zardo_regs.sv under rtl."""
    top = (Path(rtl) / "zardo_digital.sv").read_text()
    regs = (Path(rtl) / "zardo_regs.sv").read_text()

    # Long and short presets from the top's parameters
    found = {"long": {}, "short": {}}
    for msb, preset, tap, width, value in _PARAMETER.findall(top):
        name, tap = preset.lower(), tap.lower()
        if tap in found[name]:
            raise ValueError(f"zardo_digital.sv sets {preset}_{tap.upper()} twice")
        found[name][tap] = _checked(name, tap, (int(msb) + 1, width), value)
    for name, taps in found.items():
        if set(taps) != set(TAPS):
            raise ValueError(f"zardo_digital.sv holds no {name} preset of main, post and pre: {taps}")

    # Taps at reset, {pre, post, main}
    reset = _TAPS_RESET.search(regs)
    if reset is None:
        raise ValueError("zardo_regs.sv holds no reset value of taps")
    fields = reset.groups()
    found["taps0"] = {tap: _checked("taps0", tap, (fields[2 * index],), fields[2 * index + 1])
                      for index, tap in enumerate(("pre", "post", "main"))}
    return {name: {tap: found[name][tap] for tap in TAPS} for name in ("taps0", "short", "long")}


# ------------------------------------------------------------------------------
# Tracking thresholds
# ------------------------------------------------------------------------------

_BAND = re.compile(r"parameter\s+logic\s*\[(\d+):0\]\s*BAND_(TERM|SWING)\s*=\s*(\d+)'d(\d+)")
BAND_WIDTH = 3


def dead_bands(rtl=RTL):
    """{"term", "swing"}: the tracking dead bands in trim steps, as zardo_regs.sv resets them."""
    found = {}
    for msb, name, width, value in _BAND.findall((Path(rtl) / "zardo_regs.sv").read_text()):
        name = name.lower()
        if name in found:
            raise ValueError(f"zardo_regs.sv sets BAND_{name.upper()} twice")
        if int(msb) + 1 != BAND_WIDTH or int(width) != BAND_WIDTH:
            raise ValueError(f"zardo_regs.sv's BAND_{name.upper()} is not {BAND_WIDTH} bits wide")
        found[name] = int(value)
    if set(found) != {"term", "swing"}:
        raise ValueError(f"zardo_regs.sv holds no BAND_TERM and BAND_SWING: {found}")
    return found


def trim_threshold(centre, band, up):
    """The trim code a dead band above (up) or below the trimmed code, in
    sign-magnitude (bit 5 the sign, set below zero) and held within +/-31,
    as the tracking loop sets it."""
    for value, name, limit in ((centre, "centre", 2 ** WIDTHS["trim"]), (band, "band", 2 ** BAND_WIDTH)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < limit:
            raise ValueError(f"trim {name} {value!r} out of range")
    signed = -(centre & 31) if centre & 32 else centre & 31
    signed = max(-31, min(31, signed + band if up else signed - band))
    return 32 | -signed if signed < 0 else signed
