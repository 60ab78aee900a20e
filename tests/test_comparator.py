# ==============================================================================
# test_comparator.py : comparator bench's mismatch draw and trim figures
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import comparator  # noqa: E402
from zardo_sim import spice  # noqa: E402


def linear_flips(lsb, offset=0.0):
    """Flip points of an ideal trim: code +m moves the flip point up by m LSB."""
    shift = {"c0": 0, "p1": 1, "p30": 30, "p31": 31, "n1": -1, "n30": -30, "n31": -31}
    return {label: offset + steps * lsb for label, steps in shift.items()}


# ------------------------------------------------------------------------------
# Trim figures
# ------------------------------------------------------------------------------

def test_linear_trim():
    lsb, span = comparator.trim_figures(linear_flips(2e-3, offset=0.4e-3))
    assert lsb == pytest.approx(2e-3)
    assert span == pytest.approx(62e-3)


def test_compressed_end_sets_range_and_first_step_sets_lsb():
    flips = linear_flips(2e-3)
    flips["p1"] = 2.6e-3
    flips["n30"] = -49e-3
    flips["n31"] = -50e-3
    lsb, span = comparator.trim_figures(flips)
    assert lsb == pytest.approx(2.6e-3)
    assert span == pytest.approx(50e-3)


def test_reversed_trim_refused():
    flips = linear_flips(-2e-3)
    with pytest.raises(spice.SimulationError):
        comparator.trim_figures(flips)


# ------------------------------------------------------------------------------
# Mismatch draw and code
# ------------------------------------------------------------------------------

def test_mismatch_scales_with_fins():
    devices = [("na", 1), ("nb", 4)] * 20000
    devices = [(f"{name}{index}", fins) for index, (name, fins) in enumerate(devices)]
    shifts = comparator.mismatch(7, devices)
    one = np.array([value for (name, fins), value in zip(devices, shifts.values()) if fins == 1])
    four = np.array([value for (name, fins), value in zip(devices, shifts.values()) if fins == 4])
    assert np.std(one) == pytest.approx(15e-3, rel=0.03)
    assert np.std(four) == pytest.approx(7.5e-3, rel=0.03)


def test_mismatch_fixed_by_seed():
    devices = comparator.comparator_devices()
    assert comparator.mismatch(1001, devices) == comparator.mismatch(1001, devices)
    assert comparator.mismatch(1001, devices) != comparator.mismatch(1002, devices)


def test_every_device_named_once():
    names = [name for name, _ in comparator.comparator_devices()]
    assert len(names) == len(set(names))
    assert {"nip", "nin", "ntail"} <= set(names)


def model_decision(offset, lsb, visited=None):
    """decide_at(code) of an ideal comparator: out high when offset - trim_volts(code) > 0."""
    def decide_at(code):
        if visited is not None:
            visited.append(code)
        volts = (-1 if code & 32 else 1) * (code & 31) * lsb
        return offset - volts > 0
    return decide_at


def test_trim_search_known_codes():
    assert comparator.trim_search(model_decision(5e-3, 2e-3)) == 2
    assert comparator.trim_search(model_decision(-7.3e-3, 2e-3)) == 32 + 3
    assert comparator.trim_search(model_decision(0.1, 2e-3)) == 31
    assert comparator.trim_search(model_decision(-0.1, 2e-3)) == 63


def test_trim_search_order_is_the_logics():
    visited = []
    comparator.trim_search(model_decision(-7.3e-3, 2e-3, visited))
    assert visited == [0, 32 | 16, 32 | 8, 32 | 4, 32 | 2, 32 | 3]


def test_decision_read():
    assert comparator.decision({"trial": 1.0}, "trial") is True
    assert comparator.decision({"trial": 0.0}, "trial") is False
    with pytest.raises(spice.SimulationError):
        comparator.decision({}, "trial")
    with pytest.raises(spice.SimulationError):
        comparator.decision({"trial": 0.5}, "trial")


# ------------------------------------------------------------------------------
# Operating point and nodesets
# ------------------------------------------------------------------------------

OP_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
inp = 4.8461536707e-01
inn = 4.8461536714e-01
trim3 = 0.0000000000e+00
xcmp.dp = 6.9998500000e-01
xcmp.dn = 6.9998500000e-01
xcmp.op = 7.0000000000e-01
xcmp.on = 7.0000000000e-01
xcmp.tb3 = 6.9999900000e-01
xcmp.cp3 = 6.6000000000e-01
xcmp.gp3 = 7.0000000000e-01
xcmp.gn3 = 7.0000000000e-01
xcmp.kn3 = 3.0000000000e-01
n.xcmp.nip#di = 4.8000000000e-01
"""


def test_node_voltages_read_and_internal_nodes_dropped():
    nodes = comparator.node_voltages(OP_LOG)
    assert nodes["xcmp.dp"] == pytest.approx(0.699985)
    assert nodes["inp"] == pytest.approx(0.48461536707)
    assert not any("#" in name for name in nodes)
    assert "doing" not in " ".join(nodes)


def test_node_voltages_refused_without_comparator():
    with pytest.raises(spice.SimulationError):
        comparator.node_voltages("inp = 0.48\ninn = 0.48\n")
    with pytest.raises(spice.SimulationError):
        comparator.node_voltages(OP_LOG.replace("xcmp.op", "xcmp.o p"))


def test_nodeset_sets_trim_nodes_for_code():
    nodes = comparator.node_voltages(OP_LOG)
    line = comparator.nodeset(nodes, 0b001000, 0.7)
    values = dict(word.split("=") for word in line.split()[1:])
    assert line.startswith(".nodeset ")
    assert float(values["v(trim3)"]) == pytest.approx(0.7)
    assert float(values["v(xcmp.tb3)"]) == 0
    assert float(values["v(xcmp.cp3)"]) == pytest.approx(0.7)
    assert float(values["v(xcmp.gp3)"]) == 0 and float(values["v(xcmp.gn3)"]) == pytest.approx(0.7)
    assert float(values["v(xcmp.kn3)"]) == 0
    assert float(values["v(xcmp.dp)"]) == pytest.approx(0.699985)
    code0 = dict(word.split("=") for word in comparator.nodeset(nodes, 0, 0.7).split()[1:])
    assert float(code0["v(trim3)"]) == 0 and float(code0["v(xcmp.tb3)"]) == pytest.approx(0.7)
    assert float(code0["v(xcmp.gp3)"]) == pytest.approx(0.7)
    negative = dict(word.split("=") for word in comparator.nodeset(nodes, 0b101000, 0.7).split()[1:])
    assert float(negative["v(xcmp.gn3)"]) == 0 and float(negative["v(xcmp.gp3)"]) == pytest.approx(0.7)


# ------------------------------------------------------------------------------
# Flip points
# ------------------------------------------------------------------------------

def test_flip_point_inside_bracket():
    found = {"raw": 3.7e-3, "raw_low": 3.66e-3, "raw_high": 3.74e-3}
    assert comparator.flip_point(found, "raw", -80e-3, 80e-3) == pytest.approx(3.7e-3)


def test_flip_point_at_bracket_end_refused():
    found = {"raw": 79.96e-3, "raw_low": 79.92e-3, "raw_high": 80e-3}
    assert comparator.flip_point(found, "raw", -80e-3, 80e-3) is None
    with pytest.raises(spice.SimulationError):
        comparator.flip_point({}, "raw", -80e-3, 80e-3)


def test_flip_search_and_trim_search_read_out_at_stop():
    lines = comparator.flip_search("raw", -0.08, 0.08, 11, 0.7, comparator.point_decision)
    assert "tran 10p 1.5e-09 0 $steps[1]" in lines
    assert "repeat 11" in lines
    lines = comparator.flip_search("raw", -0.08, 0.08, 11, 0.7, comparator.retried_decision)
    assert "tran 10p 1e-09 0 $steps[1]" in lines
    assert "$maxstep" not in " ".join(lines)
    lines = comparator.decision_lines(0.7, "trial")
    assert 'echo "trial = $&high"' in lines
    assert lines.index("while stalled") < lines.index('echo "trial = $&high"')


def test_flip_search_prints_its_first_step():
    lines = comparator.flip_search("raw", -0.08, 0.08, 10, 0.7, comparator.retried_decision, first="d0")
    assert "repeat 9" in lines
    assert lines.index('echo "d0 = $&high"') < lines.index("repeat 9")
    assert lines.count("while stalled") == 2


def test_retried_decision_runs_again_only_while_stalled():
    lines = comparator.retried_decision(0.7, "high")
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 2
    assert transients[0] < lines.index("while stalled") < lines.index("shift steps") < transients[1]
    assert "let resolved = v(xcmp.sp)[last] gt 0.63 or v(xcmp.sn)[last] gt 0.63" in lines
    assert "let stalled = time[last] lt 9.99999e-10 and not resolved" in lines
    assert lines[-1] == "let high = v(xcmp.sp)[last] gt 0.63 or (not resolved and v(out)[last] gt 0.35)"
    assert "option reltol=0.0001" in lines
    assert "set steps = ( 1e-10 9e-11 1.1e-10 8e-11 )" in lines


def test_point_decision_reads_out_later():
    lines = comparator.point_decision(0.7, "high")
    assert lines.count("tran 10p 1.5e-09 0 $steps[1]") == 2
    assert "let stalled = time[last] lt 1.4999985e-09 and not resolved" in lines
    assert lines[-1] == comparator.retried_decision(0.7, "high")[-1]


def test_stop_lines_at_the_resolved_level():
    assert comparator.stop_lines(0.7) == ["stop when v(xcmp.sp) > 0.63", "stop when v(xcmp.sn) > 0.63"]


# ------------------------------------------------------------------------------
# Stalled decisions
# ------------------------------------------------------------------------------

def stall_log(steps, done=True):
    """A log of a run whose decisions stalled at steps, stdout before stderr as spice.run keeps it."""
    out = ["Initial Transient Solution", "No. of Data Rows : 157"]
    for step in steps:
        out += ["Initial Transient Solution", "No. of Data Rows : 88", f"stalled at {step:G}"]
    out += ["raw = 0.00117188", "decisions done" if done else "", "Total iterations = 1234"]
    err = []
    for _ in steps:
        err += ['doAnalyses: TRAN:  Timestep too small; time = 6.15719e-10, timestep = 1.25e-22: '
                'trouble with node "ck"', "", "", "tran simulation(s) aborted"]
    return "\n".join(out + err) + "\n"


def test_retried_stalls_read_in_order():
    assert comparator.retried_stalls(stall_log([])) == []
    assert comparator.retried_stalls(stall_log([100e-12, 90e-12])) == pytest.approx([100e-12, 90e-12])
    assert comparator.retried_stalls(stall_log([90e-12, 100e-12])) == pytest.approx([90e-12, 100e-12])


def test_retried_stalls_refused():
    assert comparator.retried_stalls(stall_log([100e-12], done=False)) is None
    unmatched = stall_log([100e-12]).replace("stalled at 1E-10\n", "")
    assert comparator.retried_stalls(unmatched) is None
    other = stall_log([100e-12]) + "Error: no such vector high\n"
    assert comparator.retried_stalls(other) is None
    aborted_twice = stall_log([100e-12]) + "tran simulation(s) aborted\n"
    assert comparator.retried_stalls(aborted_twice) is None


SETUP = SimpleNamespace(vdd=0.7)


def fake_run(monkeypatch, log):
    """spice.run writing log into its folder and failing on its fatal lines, as the real one."""
    def run(body, folder, name, setup, minutes):
        (Path(folder) / f"{name}.log").write_text(log)
        if any(spice.FATAL.search(line) for line in log.splitlines()):
            raise spice.SimulationError(f"{name}: fatal lines")
        return log
    monkeypatch.setattr(spice, "run", run)


def test_run_decisions_takes_retried_stalls(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, stall_log([100e-12, 90e-12]))
    comparator.tally.clear()
    found = comparator.run_decisions(tmp_path, SETUP, "seed_1", tmp_path / "kit.sp", ["op"])
    assert found["raw"] == pytest.approx(0.00117188)
    assert comparator.tally == {"transients": 3, "stalled": 2, "iterations": 1234}
    assert "seed_1: a decision stalled at 90 ps maximum step" in capsys.readouterr().err


def test_run_decisions_refuses_other_failures(monkeypatch, tmp_path):
    fake_run(monkeypatch, stall_log([100e-12]) + "Error: no such vector high\n")
    with pytest.raises(spice.SimulationError):
        comparator.run_decisions(tmp_path, SETUP, "seed_1", tmp_path / "kit.sp", ["op"])
    fake_run(monkeypatch, stall_log([100e-12]) + "stalled at every step\n")
    with pytest.raises(spice.SimulationError):
        comparator.run_decisions(tmp_path, SETUP, "seed_1", tmp_path / "kit.sp", ["op"])
    fake_run(monkeypatch, stall_log([], done=False))
    with pytest.raises(spice.SimulationError):
        comparator.run_decisions(tmp_path, SETUP, "seed_1", tmp_path / "kit.sp", ["op"])
