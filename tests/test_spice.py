# ==============================================================================
# test_spice.py : corner headers, runs and waveform files
# ==============================================================================

import numpy as np
import pytest

from zardo_sim import spice


def test_corner_header_as_signoff_writes_it(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    header = spice.corner_header("ss_0v665_100c").splitlines()
    assert header[0] == ".include /pdk/asap7/models/ngspice/7nm_SS.pm"
    assert ".temp 100" in header and ".param vdd=0.665" in header
    assert ".param rscale=1.2" in header and ".param cscale=1.2" in header


def test_crossed_corner(monkeypatch):
    # Fast devices, hot, at the low supply, with slow passives
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    overrides = {"temp": 100, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2}
    header = spice.corner_header("ff_0v735_0c", overrides).splitlines()
    assert header[0].endswith("7nm_FF.pm")
    assert ".temp 100" in header and ".param vdd=0.665" in header
    assert ".param rscale=1.2" in header and ".param wire=1.0" in header
    setup = spice.Setup("ff_0v735_0c", overrides=overrides)
    assert (setup.vdd, setup.temp, setup.params["rscale"]) == (0.665, 100.0, 1.2)


@pytest.mark.parametrize("overrides", [{"process": 1.0}, {"vdd ": 0.7}, {"nokit": 1}])
def test_unknown_condition_refused(monkeypatch, overrides):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(ValueError):
        spice.corner_header("tt_0v700_25c", overrides)


def test_code_params():
    assert spice.code_params("term", 37, 6) == {"term5": 1, "term4": 0, "term3": 0, "term2": 1, "term1": 0, "term0": 1}
    for bad in (64, -1, 3.0, True):
        with pytest.raises(ValueError):
            spice.code_params("term", bad, 6)


def test_read_waveform(tmp_path):
    table = tmp_path / "far_end.txt"
    table.write_text(" time v(diff)\n 0 0.1\n 1e-12 -0.1\n 3e-12 0.05\n")
    t, v = spice.read_waveform(table, "v(diff)")
    assert np.array_equal(t, [0, 1e-12, 3e-12]) and np.array_equal(v, [0.1, -0.1, 0.05])
    with pytest.raises(ValueError):
        spice.read_waveform(tmp_path / "missing.txt", "v(diff)")
    with pytest.raises(ValueError):
        spice.read_waveform(table, "v(outp)")
    table.write_text(" time v(diff)\n 0 0.1\n 1e-12 nan\n")
    with pytest.raises(ValueError):
        spice.read_waveform(table, "v(diff)")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

DIVIDER = """r1 top mid 1k
r2 mid 0 3k
vtop top 0 1
.control
op
echo "mid_v = $&v(mid)"
wrdata divider.txt v(mid)
.endc"""


def test_identical_decks_each_simulated(tmp_path):
    setup = spice.Setup("tt_0v700_25c", circuits=False)
    for folder in ("a", "b"):
        text = spice.run(DIVIDER, tmp_path / folder, "divider", setup)
        assert spice.values(text)["mid_v"] == pytest.approx(0.75, rel=1e-6)
        written = {path.name for path in (tmp_path / folder).iterdir()}
        assert written == {".spiceinit", "header.spice", "cells.spice", "divider.sp", "divider.log", "divider.txt"}


def test_failed_run_raises(tmp_path):
    setup = spice.Setup("tt_0v700_25c", circuits=False)
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("echo", "echo_nothing"), tmp_path, "divider", setup)
