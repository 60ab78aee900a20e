# ==============================================================================
# test_wire_study.py : the corners at which the wire-load study runs a bench
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wire_study  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
CONFIG = {"spec": [{"name": "eye", "figure": "lane.eye_mv", "corners": ["ss"]},
                   {"name": "bits", "figure": "lane.bits"},
                   {"name": "offset", "figure": "comparator.offset_mv", "corners": ["ss"]},
                   {"name": "energy", "figure": "lanes.energy", "corners": ["tt"]}]}


def test_a_row_with_no_corners_runs_its_bench_everywhere():
    assert wire_study.bench_corners(CONFIG, "lane", CORNERS) == CORNERS


def test_a_bench_runs_only_where_its_rows_apply():
    assert wire_study.bench_corners(CONFIG, "comparator", CORNERS) == ["ss"]
    assert wire_study.bench_corners(CONFIG, "lanes", CORNERS) == ["tt"]


def test_a_bench_with_no_row_runs_nowhere():
    assert wire_study.bench_corners(CONFIG, "trim", CORNERS) == []
    assert wire_study.bench_corners({}, "lane", CORNERS) == []
