# ==============================================================================
# test_run_times.py : critical path and CPU of a signoff output folder
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_times  # noqa: E402

T0 = 1_000_000.0


def make_run(folder, start, end, cpu, wall=None):
    folder.mkdir(parents=True)
    command, log = folder / "command.log.cmd", folder / "command.log"
    command.write_text("cd . && bench\n")
    log.write_text(f"x = 1\nrun time: {wall or end - start:.0f} s wall, {cpu} s CPU\n")
    os.utime(command, (T0 + start, T0 + start))
    os.utime(log, (T0 + end, T0 + end))


def test_the_run_that_ends_last_is_the_critical_path(tmp_path):
    make_run(tmp_path / "spec/lane/tt", 60, 1200, 1500)
    make_run(tmp_path / "spec/flow/tt", 0, 900, 2000)
    make_run(tmp_path / "faults/flow_fault/run/spec/flow/tt", 1210, 1810, 1800)
    make_run(tmp_path / "faults/mirror/run/spec/blocks/ss", 1205, 1400, 100)
    lines = run_times.summary(run_times.read_runs(tmp_path))
    assert lines[0] == "spec check: 20.0 min, critical path lane at tt, 1.0 to 20.0 min"
    assert lines[1] == "faults: 10.1 min, critical path flow_fault (flow) at tt, 0.1 to 10.1 min"
    assert lines[2].startswith("CPU by bench: flow 33.3 min, flow_fault (flow) 30.0 min, lane 25.0 min")


@pytest.mark.parametrize("ends", [(1200, 900), (900, 1200)])
def test_the_later_end_wins_in_either_order(tmp_path, ends):
    make_run(tmp_path / "spec/lane/tt", 0, ends[0], 10)
    make_run(tmp_path / "spec/review/tt", 0, ends[1], 10)
    _, end, last = run_times.critical(run_times.read_runs(tmp_path))
    assert end == T0 + 1200
    assert last.bench == ("lane" if ends[0] > ends[1] else "review")


def test_a_run_without_its_time_line_fails(tmp_path):
    make_run(tmp_path / "spec/lane/tt", 0, 100, 10)
    (tmp_path / "spec/lane/tt/command.log").write_text("x = 1\n")
    with pytest.raises(run_times.RunTimeError, match="0 'run time' lines"):
        run_times.read_runs(tmp_path)


def test_a_garbled_or_missing_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no spec folder"):
        run_times.read_runs(tmp_path)
    make_run(tmp_path / "spec/lane/tt", 0, 100, 10)
    (tmp_path / "spec/lane/tt/command.log.cmd").unlink()
    with pytest.raises(run_times.RunTimeError, match="no command.log.cmd"):
        run_times.read_runs(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1
