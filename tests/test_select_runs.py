# ==============================================================================
# test_select_runs.py : the tracking loop's select and trim plan
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import select_runs  # noqa: E402

BANDS = {"term": 1, "swing": 2}


def test_slots_as_the_tracking_loop_sets_them():
    # termination on slots 0 to 3 and swing on 4 to 7, the upper threshold first
    found = [select_runs.slot_levels(slot, 32 | 3, BANDS) for slot in range(8)]
    assert found == [(1, 0, 32 | 2), (1, 0, 32 | 4), (1, 0, 32 | 2), (1, 0, 32 | 4),
                     (0, 1, 32 | 1), (0, 1, 32 | 5), (0, 1, 32 | 1), (0, 1, 32 | 5)]
    with pytest.raises(ValueError):
        select_runs.slot_levels(8, 0, BANDS)


def test_schedule_edges_after_the_clock():
    plan = select_runs.schedule(0, BANDS, cycles=17)
    assert plan[0] == (0.0, 0, 1, 32 | 2)
    assert [at for at, *_ in plan[1:3]] == pytest.approx([4.15e-9, 12.15e-9])
    edges = select_runs.selcur_edges(plan, 84e-9)
    assert [rising for _, rising in edges] == [True, False]
    assert [at for at, _ in edges] == pytest.approx([100.165e-9, 132.165e-9])
    # from the start: selcur falls at the first edge, rises after four cycles
    assert [rising for _, rising in select_runs.selcur_edges(plan, 0)] == [False, True, False, True, False]


def test_stepped_levels_only_where_they_change():
    wave = select_runs.stepped([(0.0, 1), (4e-9, 1), (12e-9, 0), (20e-9, 1)])
    assert wave == "pwl(0 {vdd*1} 1.2e-08 {vdd*1} 1.203e-08 {vdd*0} 2e-08 {vdd*0} 2.003e-08 {vdd*1})"
