# ==============================================================================
# test_tx_lane.py : tracking steps and settling of the lane benches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from zardo import plant, prbs
from zardo_sim import spice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bench_output  # noqa: E402
import calibration   # noqa: E402
import tx            # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.700


# ------------------------------------------------------------------------------
# Worst step in a code range
# ------------------------------------------------------------------------------

def test_step_crosses_the_middle_carry():
    assert tx.worst_step(25, 33, 27, 6) == (31, 32)
    assert tx.worst_step(25, 33, 33, 6) == (32, 31)
    assert tx.worst_step(28, 35, 27, 6) == (31, 32)


def test_step_without_the_middle_carry_takes_the_most_bits():
    # 59 to 60 switches three bits, 57 to 58 and 61 to 62 two
    assert tx.worst_step(56, 63, 59, 6) == (59, 60)
    assert tx.worst_step(56, 63, 62, 6) == (60, 59)
    # 45 to 46 switches two bits, 44 to 45 one
    assert tx.worst_step(44, 46, 44, 6) == (45, 46)
    # single-bit steps only: the one nearest the calibrated code
    assert tx.worst_step(40, 41, 41, 6) == (41, 40)
    assert tx.worst_step(100, 105, 104, 7) == (104, 103)


def test_swing_step_across_the_seven_bit_carry():
    assert tx.worst_step(58, 70, 64, 7) == (64, 63)
    assert tx.worst_step(58, 70, 60, 7) == (63, 64)


@pytest.mark.parametrize("low, high, calibrated, width", [
    (30, 30, 30, 6), (33, 31, 32, 6), (60, 64, 62, 6), (-1, 3, 1, 6), (10, 12, 64, 6), (30.0, 32, 31, 6)])
def test_bad_ranges_fail(low, high, calibrated, width):
    with pytest.raises(ValueError):
        tx.worst_step(low, high, calibrated, width)


# ------------------------------------------------------------------------------
# Codes held through the ramp
# ------------------------------------------------------------------------------

def drifting(term_t1, cur_t1):
    return plant.Plant(corner="tt_0v700_25c", vdd_nominal=VDD, term_drift=plant.Drift(t1=term_t1),
                       cur_drift=plant.Drift(t1=cur_t1), offset_v=2e-3, trim_lsb_v=2e-3)


def switching_codes(source, trim, temp):
    """The continuous codes at which the comparator flips, from the plant's equations."""
    residual = source.offset_v - source.trim_volts(trim)
    vmid = VDD * plant.VMID_RATIO
    conductance = (vmid - residual) / (VDD - vmid + residual) / plant.RCAL
    term = conductance / (source.term_slope * source.term_drift.factor(temp, VDD, VDD)) - source.term_offset
    current = (plant.VREF - residual) / (source.mirror_ratio * plant.RCAL)
    swing = current / (source.cur_slope * source.cur_drift.factor(temp, VDD, VDD)) - source.cur_offset
    return term, swing


def test_held_codes_follow_the_drift():
    # Conductance falls 0.9 per mille a degree, the replica current 0.5
    source = drifting(-9e-4, -5e-4)
    temps = np.array([0.0, 37.0, 100.0])
    term, swing = calibration.held_codes(source, 1, VDD, temps)
    for index, temp in enumerate(temps):
        expected = switching_codes(source, 1, temp)
        assert term[index] == math.floor(expected[0])
        assert swing[index] == math.floor(expected[1])
    assert term[-1] - term[0] >= 7 and swing[-1] - swing[0] >= 3


def test_trim_moves_the_held_codes():
    # A positive trim is taken from ZQ's side, so ZQ must rise further and the
    # held codes rise with it
    source = drifting(-9e-4, -5e-4)
    low = calibration.held_codes(source, 0, VDD, np.array([50.0]))
    high = calibration.held_codes(source, 4, VDD, np.array([50.0]))
    assert high[0][0] > low[0][0] and high[1][0] > low[1][0]
    assert high[0][0] == math.floor(switching_codes(source, 4, 50.0)[0])


def test_no_drift_leaves_no_step():
    term, swing = calibration.held_codes(drifting(0.0, 0.0), 0, VDD)
    assert term.min() == term.max() and swing.min() == swing.max()
    with pytest.raises(ValueError):
        tx.worst_step(int(term.min()), int(term.max()), int(term[0]), 6)


# ------------------------------------------------------------------------------
# Ground pins and their meters
# ------------------------------------------------------------------------------

def top_pins():
    lines = (ROOT / "circuits" / "zardo_tx.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt zardo_tx "))
    statement = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        statement += line[1:].split()
    return statement


def test_lane_deck_meters_every_ground_of_the_top():
    codes = dict(pre=0, main=26, post=6, term=32, swing=64, trim=32)
    deck = tx.lane_deck(spice.Setup("tt_0v700_25c"), codes, 1e-9, kit_file="kit.sp").splitlines()
    instance = next(line.split() for line in deck if line.startswith("xtx "))
    pins = top_pins()
    assert instance[-1] == "zardo_tx" and len(instance) == len(pins) + 2
    nets = dict(zip(pins, instance[1:-1]))
    grounds = [pin for pin in pins if pin.startswith("vss")]
    assert sorted(grounds) == sorted(pin for _, pin in tx.GROUNDS)
    saved = next(line for line in deck if line.startswith(".save "))
    for name, pin in tx.GROUNDS:
        net = nets[pin]
        touching = [line for line in deck if net in line.split()[1:]]
        assert f"vm_{name} {net} vssdata 0" in touching
        assert all(line.startswith(("xtx ", f"vm_{name} ", "rcal ")) for line in touching)
        assert f"i(vm_{name})" in saved.split()
    assert any(line.split()[:3] == ["rcal", "zq", nets["vssreplica"]] for line in deck)
    assert "vmeter vssdata 0 0" in deck


# ------------------------------------------------------------------------------
# Settling against the last PRBS7 period
# ------------------------------------------------------------------------------

def test_period_difference_known_answer():
    samples = round(tx.UI / tx.GRID)
    bits = prbs.prbs7(3 * 127)
    levels = np.repeat(0.1 * (2.0 * bits - 1), samples)
    grid = np.arange(levels.size + 4 * samples) * tx.GRID
    far = np.concatenate([np.zeros(2 * samples), levels, np.zeros(2 * samples)])

    # A 10 mV step that halves every UI on the first period, and a skew of
    # the odd UIs that repeats every two periods
    drift = np.zeros_like(far)
    drift[2 * samples:2 * samples + 127 * samples] = 0.01 * 0.5 ** (np.arange(127 * samples) / samples)
    skew = np.zeros_like(far)
    for index in range(1, 3 * 127, 2):
        skew[(2 + index) * samples:(3 + index) * samples] = 0.005
    found = tx.period_difference(grid, far + drift + skew, 2 * tx.GRID * samples, 3 * 127)
    assert found.shape == (127,)
    assert found[0] == pytest.approx(np.sqrt(np.mean(drift[2 * samples:3 * samples] ** 2)), rel=1e-9)
    assert found[1] == pytest.approx(np.sqrt(np.mean(drift[3 * samples:4 * samples] ** 2)), rel=1e-9)
    assert found[3] < found[2] < found[1] < found[0]
    assert found[-1] < 1e-3 * found[0]
    with pytest.raises(ValueError):
        tx.period_difference(grid, far, 2 * tx.GRID * samples, 254)
    with pytest.raises(ValueError):
        tx.period_difference(grid, far, 10 * tx.GRID * samples, 3 * 127)


# ------------------------------------------------------------------------------
# Lines of a thread beside the lane, held until the bench prints them
# ------------------------------------------------------------------------------

def test_held_lines_wait_and_keep_their_order(capsys):
    from concurrent.futures import ThreadPoolExecutor

    def beside():
        bench_output.report("first", 1.5)
        bench_output.progress("beside")
        bench_output.report("second", -2)
        return 7

    with ThreadPoolExecutor(max_workers=1) as pool:
        result, lines = pool.submit(bench_output.hold_lines, beside).result()
    assert result == 7
    assert capsys.readouterr().out == ""
    bench_output.report("main", 3)
    bench_output.print_lines(lines)
    out, err = capsys.readouterr()
    assert out == "main = 3\nfirst = 1.5\nsecond = -2\n"
    assert err.startswith("progress: ") and err.endswith(" beside\n")


def test_held_lines_end_with_their_function():
    def fails():
        bench_output.report("lost", 1)
        raise ValueError("no run")

    with pytest.raises(ValueError, match="no run"):
        bench_output.hold_lines(fails)
    bench_output.report("after", 2)   # prints again, nothing held


# ------------------------------------------------------------------------------
# Maximum steps of the lane transients
# ------------------------------------------------------------------------------

def stalling_run(tried, stalls):
    def run(body, folder, name, setup, **options):
        tried.append(float(body))
        if len(tried) <= stalls:
            raise tx.spice.SimulationError(f"{name}: ['doAnalyses: TRAN:  Timestep too small']")
        return "done"
    return run


def test_stalled_lane_runs_again_at_the_next_step(monkeypatch):
    tried = []
    monkeypatch.setattr(tx.spice, "run", stalling_run(tried, 2))
    assert tx.run_stepped(repr, None, "lane", None, "long", tx.LANE_STEPS, minutes=1) == "done"
    assert tried == list(tx.LANE_STEPS)


def test_one_maximum_step_has_no_retry(monkeypatch):
    tried = []
    monkeypatch.setattr(tx.spice, "run", stalling_run(tried, 1))
    with pytest.raises(tx.spice.SimulationError, match="Timestep too small"):
        tx.run_stepped(repr, None, "lane", None, "long", (1e-12,), minutes=1)
    assert tried == [1e-12]


def test_max_step_only_for_design_runs_of_the_lane():
    for argv in (["blocks", "--corner", "tt_0v700_25c", "--max-step", "1e-12"],
                 ["lane", "--max-step", "1e-12"],
                 ["lane", "--corner", "tt_0v700_25c", "--max-step", "0"]):
        with pytest.raises(ValueError, match="--max-step"):
            tx.main(argv)
