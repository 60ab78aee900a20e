# ==============================================================================
# test_kit.py : standard-cell extraction from the ASAP7 netlist
# ==============================================================================
import re

import pytest

from zardo_sim import kit

FLIP_FLOP = "DFFHQNx1_ASAP7_75t_R"


def subcircuits(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_flip_flop_holds_its_subcircuits(tmp_path):
    out = tmp_path / "cells.sp"
    written = kit.extract([FLIP_FLOP], out)
    text = out.read_text()
    defined = subcircuits(text)

    assert defined[-1] == FLIP_FLOP
    assert written == defined
    assert f".subckt {FLIP_FLOP} VSS VDD CLK D QN" in text
    assert "PM_DFFHQNx1_ASAP7_75t_R%CLK" in defined
    assert "PM_DFFHQNx1_ASAP7_75t_R%QN" in defined
    used = {line.split()[-1] for line in text.splitlines() if line[:1] in ("x", "X")}
    assert used and used <= set(defined)
    assert text.count(".subckt") == text.count(".ends")

    devices = [line for line in text.splitlines() if re.match(r"N\w*\s", line)]
    assert len(devices) == 24
    assert not any(re.search(r"\sW=|\$", line) for line in devices)
    assert "$" not in "".join(line for line in text.splitlines() if not line.startswith("*"))


def test_missing_cell_raises(tmp_path):
    with pytest.raises(kit.KitError):
        kit.extract([FLIP_FLOP, "nokit_cell"], tmp_path / "cells.sp")


def test_conversion_of_a_small_netlist(tmp_path):
    netlist = tmp_path / "kit.sp"
    netlist.write_text("\n".join([
        "* licence",
        ".subckt PM_CELL%A vss 1 2",
        "r1 1 2 10.5 $w=1e-08 $l=2e-08",
        "+ $layer=M1",
        ".ends",
        ".subckt CELL VSS VDD A",
        "M0 VSS N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071",
        "+ $Y=0.027",
        "x_PM_CELL%A vss A N_M0_g",
        "+ PM_CELL%A",
        ".ends",
        ".subckt UNUSED VSS",
        ".ends",
    ]) + "\n")
    out = tmp_path / "cells.sp"

    assert kit.extract(["cell"], out, netlist=netlist) == ["PM_CELL%A", "CELL"]
    lines = out.read_text().splitlines()
    assert "r1 1 2 10.5" in lines
    assert "NM0 VSS N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "x_PM_CELL%A vss A N_M0_g PM_CELL%A" in lines
    assert "UNUSED" not in out.read_text()
