# ==============================================================================
# corners.py : corner table of the locked limits
# ==============================================================================

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "zardo.limits.toml"


def corners():
    """{name: entry} of the corners in the limits file (process, vdd, temp, params)."""
    limits = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in limits["corner"]}
