# ==============================================================================
# test_dither.py : move and reversal counts of the dither case
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from test_zardo import MoveCount  # noqa: E402


class Pin:
    def __init__(self, level):
        self.value = level


def walk(path):
    """MoveCount after the codes take each (term, swing) of `path` in turn."""
    dut = SimpleNamespace(term=Pin(path[0][0]), swing=Pin(path[0][1]))
    count = MoveCount(SimpleNamespace(dut=dut))
    for term, swing in path[1:]:
        dut.term.value, dut.swing.value = term, swing
        count(None)
    return count


def test_still_codes_count_nothing():
    count = walk([(11, 21)] * 5)
    assert count.moves == [0, 0] and count.reversals == [0, 0]


def test_one_way_steps_are_moves_without_reversal():
    count = walk([(11, 21), (12, 21), (13, 20), (13, 19), (13, 19)])
    assert count.moves == [2, 2] and count.reversals == [0, 0]


def test_hunting_counts_every_turn():
    count = walk([(11, 21), (11, 22), (11, 21), (12, 22), (11, 21), (11, 21)])
    assert count.moves == [2, 4] and count.reversals == [1, 3]
