# ==============================================================================
# test_tx_folders.py : run folders of a row's temperature ends
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tx  # noqa: E402

CORNER = "ss_0v665_100c"


@pytest.mark.parametrize("name, expected", [
    (CORNER, False),
    (f"{CORNER}_wire_2.0", False),
    (f"{CORNER}_temp_0", True),
    (f"{CORNER}_temp_100", True),
    (f"{CORNER}_temp_0.0", True),
    (f"{CORNER}_temp_100_wire_2.0", True),
    (f"{CORNER}_wire_2.0_temp_0", True),
    (f"{CORNER}_temperature", False),
    (f"{CORNER}_attemp_0", False),
    ("tt_0v700_25c_temp_-10", True),
])
def test_temperature_folder(name, expected):
    assert tx.is_temperature_folder(name) is expected
