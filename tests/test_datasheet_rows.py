# ==============================================================================
# test_datasheet_rows.py : datasheet tables from a made-up run
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import datasheet_rows  # noqa: E402
import run_tables      # noqa: E402
from test_docs import docutils_messages  # noqa: E402

CASES   = Path(__file__).resolve().parent / "cases"
CONFIG  = CASES / "datasheet_config.toml"
RUN     = CASES / "datasheet_run"
PENDING = CASES / "datasheet_pending"
LABEL   = "CI run of 1234567"


def found():
    rows, corners = run_tables.read_config(CONFIG)
    return datasheet_rows.entries(rows, corners, run_tables.read_base(RUN))


def entry_of(entries, row, corner):
    [entry] = [entry for entry in entries if entry.row.name == row and entry.corner == corner]
    return entry


def chosen(run=RUN):
    rows, corners = run_tables.read_config(CONFIG)
    return datasheet_rows.parameters(rows, corners, run_tables.read_base(run)), corners


def parameter_of(parameters, row):
    [parameter] = [parameter for parameter in parameters if parameter.row.name == row]
    return parameter


def generate(tmp_path, run=RUN, label=LABEL):
    out = tmp_path / "datasheet_rows.rst"
    code = datasheet_rows.main(["--config", str(CONFIG), "--pending", str(PENDING), "--run", str(run),
                                "--label", label, "--out", str(out)])
    return code, out


# ------------------------------------------------------------------------------
# Rows, margins and sources
# ------------------------------------------------------------------------------

def test_known_answer_of_min_typical_and_max():
    parameters, corners = chosen()
    rout = parameter_of(parameters, "rout")
    # 47 ohm at tt 0 C is the least point, 55 ohm at ss 100 C the greatest,
    # and 50.5 ohm the one point at tt's own temperature
    assert (rout.low.value, rout.typical.value, rout.high.value) == (47.0, 50.5, 55.0)
    assert rout.margin == pytest.approx(-1.0) and rout.missed
    assert datasheet_rows.value_cell(rout, rout.low) == "47 (tt 0 °C)"
    assert datasheet_rows.value_cell(rout, rout.typical, tagged=False) == "50.5"
    assert datasheet_rows.value_cell(rout, rout.high) == "55 (ss 100 °C)"
    assert datasheet_rows.parameter_margin_cell(rout) == "**-1, missed**"
    assert datasheet_rows.limit_cell(rout, corners) == "46 to 54"


def test_known_answer_of_a_row_at_one_corner():
    parameters, corners = chosen()
    eye = parameter_of(parameters, "long_eye")
    assert eye.typical is None and eye.low.value == eye.high.value == 80.0
    assert datasheet_rows.value_cell(eye, eye.typical, tagged=False) == ""
    assert datasheet_rows.value_cell(eye, eye.low) == "80"
    assert datasheet_rows.parameter_margin_cell(eye) == "+40"
    assert datasheet_rows.limit_cell(eye, corners) == "at least 40, ss only"


def test_typical_falls_back_to_the_temperature_ends():
    row = run_tables.Row(name="rout", figure="blocks.rout_ohm", min=46, max=54, unit="ohm")
    points = [run_tables.Point("tt_0v700_25c", {"temp": "0"}, 53.0), run_tables.Point("tt_0v700_25c", {"temp": "100"}, 50.0)]
    run = run_tables.Run("wire 1", {"rout": points})
    [rout] = datasheet_rows.parameters([row], ["tt_0v700_25c"], run)
    assert rout.typical.value == 53.0
    assert datasheet_rows.value_cell(rout, rout.typical, tagged=False) == "53 (0 °C)"


@pytest.mark.parametrize("values", [(47.0, 55.0), (55.0, 47.0)])
def test_unequal_values_in_either_order(values):
    row = run_tables.Row(name="rout", figure="blocks.rout_ohm", min=46, max=54, unit="ohm")
    points = [run_tables.Point(corner, {}, value) for corner, value in zip(("tt_0v700_25c", "ss_0v665_100c"), values)]
    run = run_tables.Run("wire 1", {"rout": points})
    [rout] = datasheet_rows.parameters([row], ["tt_0v700_25c", "ss_0v665_100c"], run)
    assert (rout.low.value, rout.high.value) == (47.0, 55.0)
    assert rout.typical.value == values[0]
    assert rout.margin == pytest.approx(-1.0)


def test_either_limit_can_bind():
    row = run_tables.Row(name="rout", figure="blocks.rout_ohm", min=46, max=54, unit="ohm")
    for values, margin in (((46.5, 52.0), 0.5), ((48.0, 53.75), 0.25), ((45.0, 53.0), -1.0)):
        run = run_tables.Run("wire 1", {"rout": [run_tables.Point("tt_0v700_25c", {}, value) for value in values]})
        [rout] = datasheet_rows.parameters([row], ["tt_0v700_25c"], run)
        assert rout.margin == pytest.approx(margin)


def test_values_file_in_reverse_order_gives_the_same_tables(tmp_path):
    lines = (RUN / "spec" / "values.csv").read_text().strip().split("\n")
    values = tmp_path / "values.csv"
    values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward, corners = chosen()
    backward, _ = chosen(values)
    for one, other in zip(forward, backward):
        cells = [datasheet_rows.value_cell(one, one.low), datasheet_rows.value_cell(one, one.high),
                 datasheet_rows.parameter_margin_cell(one)]
        assert cells == [datasheet_rows.value_cell(other, other.low), datasheet_rows.value_cell(other, other.high),
                         datasheet_rows.parameter_margin_cell(other)]


def test_row_missing_at_one_corner_is_marked():
    ramp = parameter_of(chosen()[0], "ramp_tracking")
    assert ramp.absent == ["ss_0v665_100c"] and ramp.margin == pytest.approx(5.0)
    assert datasheet_rows.parameter_margin_cell(ramp) == "**+5, not run at ss**"
    flow = parameter_of(chosen()[0], "flow_route")
    assert flow.margin is None and datasheet_rows.parameter_margin_cell(flow) == "**not run**"


def test_missed_stretch_row_is_not_bold():
    stretch = parameter_of(chosen()[0], "energy_stretch")
    assert datasheet_rows.parameter_margin_cell(stretch) == "-0.1, missed"


def test_name_is_the_about_text_less_its_source():
    parameters, _ = chosen()
    assert datasheet_rows.name_cell(parameter_of(parameters, "rout").row) == "Output resistance after calibration"
    assert datasheet_rows.name_cell(parameter_of(parameters, "logic_cases").row) == "Cases run by the logic bench"


def test_known_answer_of_a_min_row():
    eye = entry_of(found(), "long_eye", "ss_0v665_100c")
    assert eye.point.value == 80.0 and eye.margin == pytest.approx(40.0)
    assert datasheet_rows.figure_cell(eye) == "80 mV"
    assert datasheet_rows.margin_cell(eye) == "+40 mV"
    assert eye.status == "met"
    assert datasheet_rows.source(eye.row) == "schematic"


def test_known_answer_of_a_max_row():
    energy = entry_of(found(), "energy", "tt_0v700_25c")
    assert energy.margin == pytest.approx(0.6)
    assert datasheet_rows.margin_cell(energy) == "+0.6 pJ/bit"
    assert energy.status == "met"


def test_two_sided_row_takes_its_worst_point_either_side():
    entries = found()
    tt, ss = entry_of(entries, "rout", "tt_0v700_25c"), entry_of(entries, "rout", "ss_0v665_100c")
    # 47 ohm is 1 ohm inside the minimum, 53.5 ohm 0.5 ohm inside the maximum
    assert tt.point.value == 53.5 and tt.margin == pytest.approx(0.5)
    assert datasheet_rows.figure_cell(tt) == "53.5 ohm at 100 °C"
    assert ss.point.value == 55.0 and ss.margin == pytest.approx(-1.0)
    assert ss.status == "missed" and datasheet_rows.status_cell(ss) == "**missed**"


def test_margin_sign_follows_the_limit_side():
    rows, _ = run_tables.read_config(CONFIG)
    by_name = {row.name: row for row in rows}
    eye, energy = by_name["long_eye"], by_name["energy"]
    assert eye.margin(41.0) > 0 > eye.margin(39.0)
    assert energy.margin(1.9) > 0 > energy.margin(2.1)
    missed = datasheet_rows.Entry(energy, "tt_0v700_25c", run_tables.Point("tt_0v700_25c", {}, 2.5))
    assert datasheet_rows.margin_cell(missed) == "-0.5 pJ/bit" and missed.status == "missed"


def test_stretch_row_is_marked_and_not_bold():
    stretch = entry_of(found(), "energy_stretch", "tt_0v700_25c")
    assert stretch.margin == pytest.approx(-0.1)
    assert stretch.status == "missed, stretch"
    assert datasheet_rows.status_cell(stretch) == "missed, stretch"


def test_sources_of_model_logic_and_layout():
    sources = {row.name: datasheet_rows.source(row) for row in run_tables.read_config(CONFIG)[0]}
    assert sources["ramp_tracking"] == "model"
    assert sources["model_agreement"] == "model and schematic"
    assert sources["logic_cases"] == "logic"
    assert sources["flow_route"] == "layout"


def test_extracted_netlist_is_layout():
    row = run_tables.Row(name="rout", figure="blocks.rout_ohm", about="Output resistance, transistors")
    points = [run_tables.Point("tt_0v700_25c", {}, 50.0, "schematic"), run_tables.Point("tt_0v700_25c", {}, 51.0, "extracted")]
    assert datasheet_rows.source(row, points[:1]) == "schematic"
    assert datasheet_rows.source(row, points) == "layout"


def test_netlist_of_unknown_kind_fails():
    row = run_tables.Row(name="rout", figure="blocks.rout_ohm", about="Output resistance, transistors")
    with pytest.raises(run_tables.InputError, match="netlist"):
        datasheet_rows.source(row, [run_tables.Point("tt_0v700_25c", {}, 50.0, "sketch")])


def test_row_of_no_stated_source_fails():
    row = run_tables.Row(name="mystery", figure="blocks.mystery", about="A figure of some kind")
    with pytest.raises(run_tables.InputError, match="mystery"):
        datasheet_rows.source(row)


# ------------------------------------------------------------------------------
# Missing figures
# ------------------------------------------------------------------------------

def test_missing_figure_prints_not_run():
    entries = found()
    for row, corner in (("flow_route", "tt_0v700_25c"), ("ramp_tracking", "ss_0v665_100c")):
        entry = entry_of(entries, row, corner)
        assert entry.point is None and entry.margin is None and entry.status == "not run"
        assert datasheet_rows.figure_cell(entry) == "not run"
        assert datasheet_rows.margin_cell(entry) == "not run"


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def test_page_names_its_run_and_renders(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    text = out.read_text()
    assert text.startswith(".. Generated by benches/datasheet_rows.py (make datasheet)")
    assert "(CI run of 1234567)" in text.split("\n")[1]
    assert "SIGNOFF OPEN" in " ".join(text.split())
    assert text.count("CI run of 1234567") == 2
    assert ("   * - Violations left by the router\n     - at most 0, tt only\n     - \\\n     - \\\n     - \\\n"
            "     - \\\n     - **not run**\n     - layout\n     - ``flow_route``\n") in text
    assert ("   * - Long channel, far-end eye height\n     - at least 40, ss only\n     - 80\n     - \\\n     - 80\n"
            "     - mV\n     - +40\n     - schematic\n     - ``long_eye``\n") in text
    assert run_tables.check_rst(text) == []
    assert docutils_messages(text, out) == []


def test_tables_come_binding_then_review_then_stretch(tmp_path):
    _, out = generate(tmp_path)
    text = out.read_text()
    places = [text.index(f".. list-table:: {caption}") for caption in ("Binding rows", "Review and interface rows", "Stretch rows")]
    assert places == sorted(places)
    binding = text[places[0]:places[1]]
    assert "``rout``" in binding and "``energy_stretch``" not in binding and "``ramp_tracking``" not in binding
    assert "``energy_stretch``" in text[places[2]:]


def test_open_items_follow_the_marker(tmp_path):
    _, out = generate(tmp_path)
    head, marker, tail = out.read_text().partition(datasheet_rows.MARKER)
    assert marker and "Pending rows" not in head
    assert ("   * - rout\n     - 46 to 54 ohm\n"
            "     - tt_0v700_25c 53.5 ohm at 100 °C; ss_0v665_100c 55 ohm at 100 °C\n") in tail
    assert "   * - bench_flow\n     - flow bench not built yet\n" in tail


# ------------------------------------------------------------------------------
# Inputs that must stop the tables
# ------------------------------------------------------------------------------

def test_garbled_run_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "long_eye,ss_0v665_100c,about 80,mV,configured\n")
    code, out = generate(tmp_path, run)
    assert code != 0 and not out.exists()


@pytest.mark.parametrize("line", [
    "long_eye,ss_0v665_100c,nan,mV,schematic",
    "long_eye,ss_0v665_100c temp,80.0,mV,schematic",
    "long_eye,ss_0v665_100c,80.0,mV",
    ",ss_0v665_100c,80.0,mV,schematic",
    "long_eye,ss_0v665_100c,80.0,mV,drawing",
])
def test_garbled_line_fails(tmp_path, line):
    values = tmp_path / "values.csv"
    values.write_text((RUN / "spec" / "values.csv").read_text() + line + "\n")
    code, out = generate(tmp_path, values)
    assert code != 0 and not out.exists()


def test_run_with_no_values_fails(tmp_path):
    (tmp_path / "run").mkdir()
    code, out = generate(tmp_path, tmp_path / "run")
    assert code != 0 and not out.exists()


def test_run_at_another_wire_load_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlong_eye,ss_0v665_100c wire=2.0,80.0,mV,configured\n")
    code, out = generate(tmp_path, values)
    assert code != 0 and not out.exists()


def test_unknown_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((RUN / "spec" / "values.csv").read_text() + "eye_typo,ss_0v665_100c,80.0,mV,configured\n")
    code, out = generate(tmp_path, values)
    assert code != 0 and not out.exists()


def test_blank_label_fails(tmp_path):
    code, out = generate(tmp_path, label="  ")
    assert code != 0 and not out.exists()


def test_pending_key_with_no_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("zardo:spec:rout\n")
    with pytest.raises(run_tables.InputError, match=":1:"):
        datasheet_rows.read_pending(pending)


def test_free_text_with_markup_renders(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("zardo:spec:rout   the *hot side reads `high, see notes_ and a|b\n"
                       "fault_layout     waits for the *layout\n")
    out = tmp_path / "datasheet_rows.rst"
    code = datasheet_rows.main(["--config", str(CONFIG), "--pending", str(pending), "--run", str(RUN),
                                "--label", "CI run *draft*", "--out", str(out)])
    assert code == 0
    assert docutils_messages(out.read_text(), out) == []


# ------------------------------------------------------------------------------
# Energy by block
# ------------------------------------------------------------------------------

ENERGY_LOG = "energy_pj_per_bit = 1.5\nenergy_pj_per_bit_driver = 0.9\nenergy_pj_per_bit_latches = 0.6\n"


def test_energy_known_answer():
    total, blocks = datasheet_rows.read_energy(ENERGY_LOG + "energy_blocks_sum_pj_per_bit = 1.5\n", "log")
    assert total == 1.5 and blocks == {"driver": 0.9, "latches": 0.6}
    assert list(blocks) == ["driver", "latches"]
    # A wire meter's displacement current reads zero to within the tolerance
    _, blocks = datasheet_rows.read_energy(ENERGY_LOG + "energy_pj_per_bit_wires = -3e-05\n", "log")
    assert blocks["wires"] == -3e-05


@pytest.mark.parametrize("text", [
    "energy_pj_per_bit_driver = 0.9\nenergy_pj_per_bit_latches = 0.6\n",
    "energy_pj_per_bit = 1.5\n",
    "energy_pj_per_bit = 3.0\nenergy_pj_per_bit_driver = 0.9\nenergy_pj_per_bit_latches = 0.6\n",
    ENERGY_LOG + "energy_pj_per_bit_driver = 0.9\n",
    ENERGY_LOG + "energy_pj_per_bit = 1.5\n",
    "energy_pj_per_bit = 1.5\nenergy_pj_per_bit_driver = nan\nenergy_pj_per_bit_latches = 0.6\n",
    "energy_pj_per_bit = 1.5\nenergy_pj_per_bit_driver = 0.9x\nenergy_pj_per_bit_latches = 0.6\n",
    "energy_pj_per_bit = 1.5\nenergy_pj_per_bit_driver = 1.6\nenergy_pj_per_bit_latches = -0.1\n",
    ""])
def test_energy_refuses_garbled_logs(text):
    with pytest.raises(run_tables.InputError):
        datasheet_rows.read_energy(text, "log")


def test_energy_table_by_corner(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0 and "Energy by block" not in out.read_text()
    out.unlink()
    code = datasheet_rows.main(["--config", str(CONFIG), "--pending", str(PENDING), "--run", str(RUN),
                                "--label", LABEL, "--out", str(out), "--energy"])
    text = out.read_text()
    assert code == 0
    head, _, _ = text.partition(datasheet_rows.MARKER)
    assert ".. list-table:: Energy by block" in head
    assert ("   * - mux main\n     - 0.3\n     - 0.2\n   * - latches\n") in text
    assert ("   * - total\n     - 1.5\n     - 1.2\n") in text
    assert run_tables.check_rst(text) == []
    assert docutils_messages(text, out) == []


def test_energy_needs_every_corner_and_the_run_folder(tmp_path):
    run = tmp_path / "run"
    (run / "spec" / "lane").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text((RUN / "spec" / "values.csv").read_text())
    for corner in ("tt_0v700_25c",):
        (run / "spec" / "lane" / corner).mkdir()
        (run / "spec" / "lane" / corner / "command.log").write_text(ENERGY_LOG)
    out = tmp_path / "rows.rst"
    for target in (run, run / "spec" / "values.csv"):
        code = datasheet_rows.main(["--config", str(CONFIG), "--pending", str(PENDING), "--run", str(target),
                                    "--label", LABEL, "--out", str(out), "--energy"])
        assert code != 0 and not out.exists()
