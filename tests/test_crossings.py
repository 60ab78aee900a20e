# ==============================================================================
# test_crossings.py : crossed-corner page from a made-up runs folder
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402
import run_tables  # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases"
RUNS   = CASES / "crossings_run"
CONFIG = CASES / "wire_config.toml"


def judged(folder=RUNS):
    rows, _ = run_tables.read_config(CONFIG)
    summary, runs = crossings.read_runs(folder)
    return rows, summary, runs, crossings.judge(rows, runs)


def line_of(lines, row, crossing):
    [found] = [line for line in lines if line.row.name == row and line.crossing == crossing]
    return found


def copy_of_runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(RUNS, folder)
    return folder


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_command_crosses_the_locked_corner():
    command = crossings.command_of("lane", "ss_fast_passives", Path("/x/lane"), "python")
    assert command[2:] == ["lane", "--corner", "ss_0v665_100c", "--out", "/x/lane",
                           "--at", "rscale=0.8", "--at", "cscale=0.8"]
    command = crossings.command_of("blocks", "ff_hot_low", Path("/x/blocks"), "python")
    assert command[command.index("--corner") + 1] == "ff_0v735_0c"
    assert command[-4:] == ["--at", "temp=100", "--at", "vdd=0.665"]


# ------------------------------------------------------------------------------
# Known folder
# ------------------------------------------------------------------------------

def test_known_folder_figures_and_margins():
    _, summary, runs, lines = judged()
    assert summary["commit"].startswith("1234567")
    assert runs[("ss_fast_passives", "lane")].figures["eye_mv_long"] == [79.5]
    eye = line_of(lines, "long_eye", "ss_fast_passives")
    assert eye.point.value == pytest.approx(79.5)
    assert eye.margin == pytest.approx(39.5)
    assert not eye.fails


def test_rows_apply_by_their_locked_corner():
    _, _, _, lines = judged()
    pairs = {(line.row.name, line.crossing) for line in lines}
    assert ("long_eye", "ss_cold") in pairs and ("long_eye", "ff_hot_low") not in pairs
    assert not any(line.row.name in ("energy", "flow_route") for line in lines)
    assert {crossing for name, crossing in pairs if name == "rout"} == set(crossings.CROSSINGS)


@pytest.mark.parametrize("values", [[50.0, 45.0, 53.0], [53.0, 50.0, 45.0]])
def test_worst_of_a_two_sided_row_in_either_order(tmp_path, values):
    folder = copy_of_runs(tmp_path)
    (folder / "ss_cold" / "blocks.out").write_text("".join(f"rout_ohm = {value}\n" for value in values))
    rout = line_of(judged(folder)[3], "rout", "ss_cold")
    assert rout.point.value == pytest.approx(45.0)
    assert rout.margin == pytest.approx(-1.0)
    assert rout.fails


# ------------------------------------------------------------------------------
# Missing figures and failed runs
# ------------------------------------------------------------------------------

def test_missing_figure_fails():
    _, _, _, lines = judged()
    ramp = line_of(lines, "ramp_tracking", "ss_cold")
    assert ramp.point is None and ramp.reason == "no figure"
    assert ramp.fails


def test_failed_run_and_runs_not_made():
    _, _, runs, lines = judged()
    assert runs[("ff_hot_low", "lane")].failed
    assert line_of(lines, "rout", "ff_hot_low").reason == "not run"
    assert ("ff_slow_passives", "lane") not in runs


def test_page_lists_failures_with_the_log(tmp_path):
    page = tmp_path / "crossings.rst"
    lines, _ = crossings.write_page(RUNS, CONFIG, page)
    text = page.read_text()
    assert run_tables.check_rst(text) == []
    assert "commit 1234567" in text
    assert "**no figure**" in text and "**45 (missed)**" in text
    assert "exited with code 1" in text and "timestep too small" in text
    assert sum(line.fails for line in lines) >= 3


# ------------------------------------------------------------------------------
# Input that must stop the page
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garbled", ["eye_mv_long = 79.5 mV\n", "eye_mv_long 79.5\n", "eye_mv_long = nan\n",
                                     "progress: lane\n"])
def test_garbled_line_fails(tmp_path, garbled):
    folder = copy_of_runs(tmp_path)
    with (folder / "ss_fast_passives" / "lane.out").open("a") as stream:
        stream.write(garbled)
    with pytest.raises(run_tables.InputError, match="lane.out:5"):
        crossings.read_runs(folder)
    with pytest.raises(run_tables.InputError):
        crossings.write_page(folder, CONFIG, tmp_path / "page.rst")
    assert not (tmp_path / "page.rst").exists()


def test_record_of_another_run_fails(tmp_path):
    folder = copy_of_runs(tmp_path)
    record = folder / "ss_cold" / "blocks.json"
    record.write_text(record.read_text().replace('"ss_cold"', '"ff_hot_low"'))
    with pytest.raises(run_tables.InputError, match="holds blocks at ff_hot_low"):
        crossings.read_runs(folder)


def test_unfinished_folder_fails(tmp_path):
    with pytest.raises(run_tables.InputError, match="have not finished"):
        crossings.read_runs(tmp_path)


def test_page_names_changed_files_but_not_untracked_ones(tmp_path):
    folder = copy_of_runs(tmp_path)
    results = folder / "results.json"
    results.write_text(results.read_text().replace('"modified_files": []',
                                                   '"modified_files": ["?? build", " M circuits/zardo_tx.sp"]'))
    page = tmp_path / "crossings.rst"
    crossings.write_page(folder, CONFIG, page)
    text = " ".join(page.read_text().split())
    assert "with uncommitted changes to circuits/zardo_tx.sp." in text
    assert "build" not in text.split("uncommitted changes to")[1].split(".")[0]
