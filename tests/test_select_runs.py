# ==============================================================================
# test_select_runs.py : the tracking loop's select and trim plan
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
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


def table_with_dips(rise_depth, fall_depth, sign=1.0):
    """A 0.2 V differential level (negative with sign -1) and a 0.28 V
    vbndrv, each dipping by the given fractions 60 ps after the selcur rise
    at 100.165 ns and the fall at 132.165 ns."""
    t = np.linspace(0, 140e-9, 140001)
    shape = np.zeros(t.size)
    for at, depth in ((100.225e-9, rise_depth), (132.225e-9, fall_depth)):
        shape -= depth * np.exp(-((t - at) / 40e-12) ** 2)
    level = 0.2 * (1 + shape)
    return {"time": t, "v(txp)": 0.5 + sign * level / 2, "v(txn)": 0.5 - sign * level / 2,
            "v(vbndrv)": 0.28 * (1 + shape)}


EDGES = [(100.165e-9, True), (132.165e-9, False)]


def test_edge_figures_known_answer():
    rows = select_runs.edge_figures(table_with_dips(0.02, 0.0625), EDGES, 139.9e-9)
    assert rows["select_level_mv"] == pytest.approx(200.0, abs=0.01)
    assert rows["select_swing_dev_pct"] == pytest.approx(6.25, abs=0.01)
    assert rows["select_rise_dev_pct"] == pytest.approx(-2.0, abs=0.01)
    assert rows["select_fall_dev_pct"] == pytest.approx(-6.25, abs=0.01)
    assert rows["select_fall_dev_ps"] == pytest.approx(60.0, abs=2.0)
    assert rows["select_fall_vbndrv_mv"] == pytest.approx(-17.5, abs=0.01)
    # the other data state, the level negative, reads the same
    assert select_runs.edge_figures(table_with_dips(0.02, 0.0625, -1.0), EDGES, 139.9e-9) == \
        pytest.approx(rows)


def test_edge_figures_need_a_rise_and_a_fall():
    for edges in ([EDGES[0]], [EDGES[1]], []):
        with pytest.raises(ValueError):
            select_runs.edge_figures(table_with_dips(0.02, 0.05), edges, 139.9e-9)


def test_worst_state_in_either_order():
    small = {"select_swing_dev_pct": 1.5, "select_level_mv": 201.0}
    large = {"select_swing_dev_pct": 2.5, "select_level_mv": 199.0}
    for by_state in ({1: small, 0: large}, {0: large, 1: small}):
        rows = select_runs.worst_state(by_state)
        assert rows["select_swing_dev_pct"] == 2.5 and rows["select_level_mv"] == 199.0
        assert rows["select_swing_dev_pct_data1"] == 1.5 and rows["select_swing_dev_pct_data0"] == 2.5
    with pytest.raises(ValueError):
        select_runs.worst_state({})
