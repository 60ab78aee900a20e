# ==============================================================================
# test_driver_runs.py : known answers for the output-stage measurements
# ==============================================================================

import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drift_runs   # noqa: E402
import driver_runs  # noqa: E402
from zardo import codes as code_words  # noqa: E402
from zardo_sim import spice  # noqa: E402


# ------------------------------------------------------------------------------
# De-emphasis
# ------------------------------------------------------------------------------

def ideal_levels():
    """Levels of an ideal stage: main 32 - p and post p units, 12.5 mV a unit."""
    posts = np.arange(16)
    return 12.5e-3 * (32 - 2 * posts), 12.5e-3 * np.full(16, 32.0)


def test_deemphasis_known_answer():
    steady, transition = ideal_levels()
    found = driver_runs.deemphasis(steady, transition)
    expected = [round(20 * math.log10(32 / (32 - 2 * post)), 2) for post in range(16)]
    assert found["deemph_db"] == expected
    assert found["deemph_min_db"] == 0.0
    assert found["deemph_max_db"] == pytest.approx(24.08)
    assert found["deemph_reversals"] == 0


def test_deemphasis_prints_no_negative_zero():
    found = driver_runs.deemphasis([0.4, 0.3], [0.4 * (1 - 1e-9), 0.4])
    assert math.copysign(1.0, found["deemph_db"][0]) == 1.0


def test_deemphasis_counts_reversals_and_flat_steps():
    steady, transition = ideal_levels()
    steady = steady.copy()
    steady[5] = steady[4]             # flat step 4 -> 5
    steady[9] = steady[7]             # step 8 -> 9 falls
    found = driver_runs.deemphasis(steady, transition)
    assert found["deemph_reversals"] == 2


def test_deemphasis_of_negative_levels():
    steady, transition = ideal_levels()
    assert driver_runs.deemphasis(-steady, -transition) == driver_runs.deemphasis(steady, transition)


@pytest.mark.parametrize("steady, transition", [
    ([0.4, 0.3], [0.4]),
    ([0.4, 0.0], [0.4, 0.4]),
    ([0.4, -0.3], [0.4, 0.4]),
    ([0.4, float("nan")], [0.4, 0.4]),
    ([0.4], [0.4]),
])
def test_deemphasis_refuses_garbled_levels(steady, transition):
    with pytest.raises(ValueError):
        driver_runs.deemphasis(steady, transition)


# ------------------------------------------------------------------------------
# Swing and worst values
# ------------------------------------------------------------------------------

def pads(p1, n1, p0, n0):
    return {"pad_p_d1": p1, "pad_n_d1": n1, "pad_p_d0": p0, "pad_n_d0": n0}


def test_swing_known_answer():
    assert driver_runs.swing_of(pads(0.70, 0.50, 0.50, 0.70)) == pytest.approx(0.400)


def test_swing_refuses_states_apart():
    with pytest.raises(ValueError):
        driver_runs.swing_of(pads(0.70, 0.50, 0.52, 0.70))


def test_worst_magnitude_either_order():
    assert driver_runs.worst_magnitude([0.5, -1.5, 1.0]) == 1.5
    assert driver_runs.worst_magnitude([1.0, -1.5, 0.5]) == 1.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_worst_magnitude_refuses_garbled(values):
    with pytest.raises(ValueError):
        driver_runs.worst_magnitude(values)


# ------------------------------------------------------------------------------
# Successive approximation on a sweep
# ------------------------------------------------------------------------------

def test_search_code_known_answer():
    measured = 0.40 + 0.001 * np.arange(64)
    assert driver_runs.search_code(measured, 0.4305) == 30
    assert driver_runs.search_code(measured, 0.3) == 0
    assert driver_runs.search_code(measured, 0.5) == 63


@pytest.mark.parametrize("measured", [np.arange(63.0), np.array([0.1, float("nan")]), np.zeros((2, 2))])
def test_search_code_refuses_garbled(measured):
    with pytest.raises(ValueError):
        driver_runs.search_code(measured, 0.1)


# ------------------------------------------------------------------------------
# Termination step
# ------------------------------------------------------------------------------

def ramp(t, at, rising):
    """A 10 ps full-swing edge centred on at, 0 to 1 or 1 to 0."""
    up = np.clip((t - at) / 10e-12 + 0.5, 0.0, 1.0)
    return up if rising else 1.0 - up


def test_switching_spread_known_answer():
    t = np.linspace(0, 1e-9, 2001)
    waves = [ramp(t, 400e-12, True), ramp(t, 430e-12, False), ramp(t, 415e-12, True)]
    assert driver_runs.switching_spread(t, waves, 0.5, 300e-12, 900e-12) == pytest.approx(30e-12, abs=0.5e-12)
    reordered = [waves[1], waves[2], waves[0]]
    assert driver_runs.switching_spread(t, reordered, 0.5, 300e-12, 900e-12) == pytest.approx(30e-12, abs=0.5e-12)


def test_switching_spread_refuses_a_bit_that_never_switches():
    t = np.linspace(0, 1e-9, 2001)
    with pytest.raises(ValueError):
        driver_runs.switching_spread(t, [ramp(t, 400e-12, True), np.zeros_like(t)], 0.5, 300e-12, 900e-12)


def test_switching_spread_refuses_a_glitch():
    t = np.linspace(0, 1e-9, 2001)
    glitch = ramp(t, 400e-12, True) * ramp(t, 500e-12, False) + ramp(t, 600e-12, True)
    with pytest.raises(ValueError):
        driver_runs.switching_spread(t, [ramp(t, 400e-12, True), glitch], 0.5, 300e-12, 900e-12)


def test_largest_excursion_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    level = 0.4 - 0.04 * np.exp(-((t - 500e-12) / 20e-12) ** 2)
    assert driver_runs.largest_excursion(t, level, 300e-12, 900e-12) == pytest.approx(10.0, rel=1e-3)
    assert driver_runs.largest_excursion(t, -level, 300e-12, 900e-12) == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-12, 500e-12), (500e-12, 2e-9), (600e-12, 500e-12)])
def test_largest_excursion_refuses_windows_outside(start, stop):
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        driver_runs.largest_excursion(t, np.full_like(t, 0.4), start, stop)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

def test_mismatch_draws_repeat_and_scale():
    devices = [("a", 1), ("b", 400)]
    first = driver_runs.mismatch_draws(11, devices)
    assert first == driver_runs.mismatch_draws(11, devices)
    generator = np.random.default_rng(11)
    assert first["a"] == pytest.approx(generator.normal(0.0, 15e-3))
    assert first["b"] == pytest.approx(generator.normal(0.0, 15e-3 / 20))
    assert len(set(driver_runs.MISMATCH_SEEDS)) >= 16


# ------------------------------------------------------------------------------
# Swing DAC range
# ------------------------------------------------------------------------------

def test_dac_range_known_answer():
    low, high = driver_runs.dac_range(3.0e-3, 6.0e-3, 9.0e-3)
    assert low == pytest.approx(0.5)
    assert high == pytest.approx(1.5)


def test_dac_range_at_an_end_of_the_codes():
    assert driver_runs.dac_range(4.0e-3, 4.0e-3, 8.0e-3) == pytest.approx((1.0, 2.0))
    assert driver_runs.dac_range(4.0e-3, 8.0e-3, 8.0e-3) == pytest.approx((0.5, 1.0))


@pytest.mark.parametrize("bottom, working, top", [
    (6.0e-3, 3.0e-3, 9.0e-3),
    (3.0e-3, 9.5e-3, 9.0e-3),
    (5.0e-3, 5.0e-3, 5.0e-3),
    (0.0, 6.0e-3, 9.0e-3),
    (-3.0e-3, 6.0e-3, 9.0e-3),
    (3.0e-3, float("nan"), 9.0e-3),
    (3.0e-3, 6.0e-3, float("inf")),
])
def test_dac_range_refuses_garbled_currents(bottom, working, top):
    with pytest.raises(ValueError):
        driver_runs.dac_range(bottom, working, top)


# ------------------------------------------------------------------------------
# Mismatch run, each seed alone after the whole deck fails
# ------------------------------------------------------------------------------

class FakeSetup:
    vdd = 0.7
    under_signoff = False


def fake_mismatch(monkeypatch, fail_whole, fail_seed=None):
    names = []

    def run_deck(deck, folder, name, setup, **options):
        names.append(name)
        if name == "replica_mismatch" and fail_whole:
            raise driver_runs.spice.SimulationError("operating point failed")
        if fail_seed is not None and name == f"replica_mismatch_seed{fail_seed}":
            raise driver_runs.spice.SimulationError("operating point failed")
        lines = ["probe_current = 2e-4", "probe_reference = 1e-4", "replica_to_output_pct_error_nominal = 0.5"]
        for seed in (3, 5):
            if name in ("replica_mismatch", f"replica_mismatch_seed{seed}"):
                lines.append(f"replica_to_output_pct_error_seed{seed} = {0.5 + (1.5 if seed == 3 else -2.5)}")
        return "\n".join(lines)

    monkeypatch.setattr(driver_runs, "run_deck", run_deck)
    monkeypatch.setattr(driver_runs, "instance_fins", lambda setup, names: {name: 4 for name in names})
    return names


def test_mismatch_whole_deck(monkeypatch, tmp_path):
    names = fake_mismatch(monkeypatch, fail_whole=False)
    found = driver_runs.mismatch_rows(tmp_path, FakeSetup(), 20, 60, seeds=(3, 5))
    assert names == ["replica_mismatch"]
    assert found == {"replica_mismatch_pct": pytest.approx(2.5), "replica_mismatch_seeds": 2}


def test_mismatch_seeds_alone_after_whole_deck_fails(monkeypatch, tmp_path):
    names = fake_mismatch(monkeypatch, fail_whole=True)
    found = driver_runs.mismatch_rows(tmp_path, FakeSetup(), 20, 60, seeds=(5, 3))
    assert names == ["replica_mismatch", "replica_mismatch_nominal", "replica_mismatch_seed5", "replica_mismatch_seed3"]
    assert found == {"replica_mismatch_pct": pytest.approx(2.5), "replica_mismatch_seeds": 2}


def test_mismatch_seed_that_fails_alone_stops_the_row(monkeypatch, tmp_path):
    fake_mismatch(monkeypatch, fail_whole=True, fail_seed=5)
    with pytest.raises(driver_runs.spice.SimulationError):
        driver_runs.mismatch_rows(tmp_path, FakeSetup(), 20, 60, seeds=(3, 5))


# ------------------------------------------------------------------------------
# Tap pairs and tails from the netlist
# ------------------------------------------------------------------------------

PORTS = ("prep pren mainp mainn postp postn pre2 pre1 pre0 main5 main4 main3 main2 main1 main0 "
         "post3 post2 post1 post0 term5 term4 term3 term2 term1 term0 txp txn vbn vdd vss").split()

# The main pair split in two, as the redesign plans, with a comment, a
# continuation line and a pmos on a pad
SPLIT_DRIVER = f"""* other cells first
.subckt zardo_other a b
Nmainx a b a a nmos_slvt l=20n nfin=2
.ends
.subckt zardo_driver {" ".join(PORTS[:11])}
+ {" ".join(PORTS[11:])}
* Tap pairs
Nmainp  txn  mainp  smain  vss  nmos_rvt l=20n nfin=800   $ bit 5
Nmainn  txp  mainn  smain  vss  nmos_rvt l=20n nfin=800
Nmainlp txn  mainp  smainl vss  nmos_rvt l=20n nfin=25
Nmainln txp  mainn  smainl vss
+ nmos_rvt l=20n nfin=25
Npostp  txp  postp  spost  vss  nmos_rvt l=20n nfin=25
Npostn  txn  postn  spost  vss  nmos_rvt l=20n nfin=25
Nprep   txp  prep   spre   vss  nmos_rvt l=20n nfin=25
Npren   txn  pren   spre   vss  nmos_rvt l=20n nfin=25
* Tails switched at the gate, above their feet
Nmt5    smain  gmain5 tmain5 vss  nmos_slvt l=20n nfin=1280
Nmsw5   tmain5 main5  vss    vss  nmos_rvt  l=20n nfin=15360
Nmg5    vbnf   main5  gmain5 vss  nmos_slvt l=20n nfin=64
Nmd5    gmain5 main5b vss    vss  nmos_slvt l=20n nfin=64
Nmt0    smainl gmain0 tmain0 vss  nmos_slvt l=20n nfin=40
Nmsw0   tmain0 main0  vss    vss  nmos_rvt  l=20n nfin=480
Npt0    spost  gpost0 tpost0 vss  nmos_slvt l=20n nfin=40
Nrt0    spre   gpre0  tpre0  vss  nmos_slvt l=20n nfin=40
Rvbn    vbn    vbnf   2k
Nsp5    txp    tb5    vdd     vdd  pmos_slvt l=20n nfin=128
Nb5an   ta5    term5  vss     vss  nmos_slvt l=20n nfin=10
.ends zardo_driver
"""


def test_output_devices_of_a_split_main_pair():
    devices = driver_runs.output_devices(SPLIT_DRIVER)
    pairs = {device.name: device for device in devices["pairs"]}
    assert sorted(pairs) == ["nmainln", "nmainlp", "nmainn", "nmainp", "npostn", "npostp", "npren", "nprep"]
    assert [pairs[name].tap for name in ("nmainlp", "npostn", "nprep")] == ["main", "post", "pre"]
    assert (pairs["nmainlp"].drain, pairs["nmainlp"].source) == ("txn", "xdrv.smainl")
    assert pairs["nmainp"].op == "@n.xdrv.nmainp"
    assert [device.name for device in devices["tails"]] == ["nmt5", "nmt0", "npt0", "nrt0"]
    assert devices["tails"][0].drain == "xdrv.smain" and devices["tails"][0].source == "xdrv.tmain5"


def test_output_devices_of_the_held_copy():
    nets = driver_runs.driver_nets("f", ("fp", "fn"))
    devices = driver_runs.output_devices(SPLIT_DRIVER, "xfrc", nets)
    first = devices["pairs"][0]
    assert (first.drain, first.source, first.op) == ("fn", "xfrc.smain", "@n.xfrc.nmainp")


def test_output_devices_of_the_circuit():
    devices = driver_runs.output_devices(spice.design_netlist())
    assert {device.tap for device in devices["pairs"]} == {"main", "post", "pre"}
    assert all(device.drain in ("txp", "txn") for device in devices["pairs"])
    sources = {device.source for device in devices["pairs"]}
    assert len(devices["tails"]) == 13 and all(device.drain in sources for device in devices["tails"])


@pytest.mark.parametrize("text, problem", [
    ("\n".join(line for line in SPLIT_DRIVER.split("\n") if not line.startswith("Npost")), "no pair device of the post"),
    (SPLIT_DRIVER.replace("Nprep ", "Nfoop "), "names no tap"),
    ("\n".join(line for line in SPLIT_DRIVER.split("\n") if not re.match(r"N[mpr]t\d", line)), "no unit tail"),
    (SPLIT_DRIVER.replace(" vdd vss\n", " vdd vss extra\n", 1), "ports"),
    (SPLIT_DRIVER.replace(".subckt zardo_driver", ".subckt zardo_drive"), "0 definitions"),
    (SPLIT_DRIVER + SPLIT_DRIVER, "2 definitions"),
    (SPLIT_DRIVER.replace(".ends zardo_driver", ""), "no .ends"),
])
def test_output_devices_refuse_a_garbled_netlist(text, problem):
    with pytest.raises(ValueError, match=problem):
        driver_runs.output_devices(text)


def test_operating_lines_read_back():
    devices = driver_runs.output_devices(SPLIT_DRIVER)
    lines = driver_runs.operating_lines(devices["tails"][:1] + devices["pairs"][:1], "t1")
    assert "let vds = v(xdrv.smain) - v(xdrv.tmain5)" in lines
    assert "let vds = v(txn) - v(xdrv.smain)" in lines
    assert 'echo "gds_nmainp_t1 = $&@n.xdrv.nmainp[gds]"' in lines
    found = {f"{quantity}_{name}_t1": value for name in ("nmt5", "nmainp")
             for quantity, value in (("ids", 1e-3), ("gm", 2e-2), ("gds", 1e-3), ("vds", 0.2))}
    points = driver_runs.operating_points(found, devices["tails"][:1] + devices["pairs"][:1], "t1", "deck")
    assert points["nmainp"] == {"ids": 1e-3, "gm": 2e-2, "gds": 1e-3, "vds": 0.2}
    del found["gm_nmainp_t1"]
    with pytest.raises(spice.SimulationError, match="gm_nmainp_t1"):
        driver_runs.operating_points(found, devices["pairs"][:1], "t1", "deck")


# ------------------------------------------------------------------------------
# Preset units and device minima
# ------------------------------------------------------------------------------

def split_points(currents, gm=1e-2, gds=1e-3, vds=0.2):
    """Operating points of SPLIT_DRIVER's devices with the given currents (others off)."""
    devices = driver_runs.output_devices(SPLIT_DRIVER)
    names = [device.name for group in devices.values() for device in group]
    points = {name: {"ids": 1e-12, "gm": 1e-9, "gds": 1e-9, "vds": 0.0} for name in names}
    for name, current in currents.items():
        points[name] = {"ids": current, "gm": gm, "gds": gds, "vds": vds}
    return devices, points


def test_tap_current_sums_every_pair_device_of_the_taps():
    devices, points = split_points({"nmainp": 4e-3, "nmainlp": 3e-3, "npostn": 1e-3, "nmt5": 7e-3})
    assert driver_runs.tap_current(points, devices, ("main",)) == pytest.approx(7e-3, rel=1e-6)
    assert driver_runs.tap_current(points, devices) == pytest.approx(8e-3, rel=1e-6)
    assert driver_runs.tap_current(points, devices, ("pre",)) == pytest.approx(2e-12)


def test_unit_error_known_answer_and_sign():
    assert driver_runs.unit_error_pct([11.4e-3], 48, 250e-6) == pytest.approx(-5.0)
    assert driver_runs.unit_error_pct([12.6e-3], 48, 250e-6) == pytest.approx(5.0)
    assert driver_runs.unit_error_pct([8e-3], 32, 250e-6) == pytest.approx(0.0)


def test_unit_error_keeps_the_worse_state_either_order():
    assert driver_runs.unit_error_pct([11.4e-3, 12.3e-3], 48, 250e-6) == pytest.approx(-5.0)
    assert driver_runs.unit_error_pct([12.3e-3, 11.4e-3], 48, 250e-6) == pytest.approx(-5.0)
    assert driver_runs.unit_error_pct([11.7e-3, 12.6e-3], 48, 250e-6) == pytest.approx(5.0)


@pytest.mark.parametrize("currents, units, unit", [
    ([], 48, 250e-6), ([float("nan")], 48, 250e-6), ([12e-3], 0, 250e-6), ([12e-3], 48, 0.0),
    ([12e-3], 48, float("nan")), ([[12e-3]], 48, 250e-6),
])
def test_unit_error_refuses_garbled(currents, units, unit):
    with pytest.raises(ValueError):
        driver_runs.unit_error_pct(currents, units, unit)


def test_conducting_minima_skip_the_off_devices():
    devices, first = split_points({"nmainp": 8e-3, "npostn": 1e-3, "nmt5": 8e-3}, gm=1e-2, gds=1e-3, vds=0.2)
    _, second = split_points({"nmainn": 8e-3, "npostp": 1e-3, "nmt5": 8e-3}, gm=1e-2, gds=5e-3, vds=0.15)
    for states in ([first, second], [second, first]):
        found = driver_runs.conducting_minima(states, devices, 125e-6)
        assert found["pairs"] == pytest.approx((2.0, 0.15))
        assert found["tails"] == pytest.approx((2.0, 0.15))
    found = driver_runs.conducting_minima([first], devices, 2e-3)
    assert found["pairs"] == pytest.approx((10.0, 0.2))


def test_conducting_minima_refuse_no_conduction():
    devices, points = split_points({"nmainp": 8e-3})
    with pytest.raises(ValueError, match="tails"):
        driver_runs.conducting_minima([points], devices, 125e-6)


def test_largest_presets_tie():
    presets = {"taps0": {"main": 32, "post": 0, "pre": 0}, "short": {"main": 43, "post": 5, "pre": 0},
               "long": {"main": 34, "post": 14, "pre": 0}}
    assert driver_runs.largest_presets(presets) == ["short", "long"]
    presets["long"]["pre"] = 1
    assert driver_runs.largest_presets(presets) == ["long"]


# ------------------------------------------------------------------------------
# Resistance in every data state
# ------------------------------------------------------------------------------

def driver_log(conductance, high, taps_off=0.015):
    """What driver_deck prints: conductance[(tag, side)] at 1 kHz, high[...] at
    8 GHz and 1.2 times high at 12.5 GHz."""
    devices = driver_runs.output_devices(SPLIT_DRIVER)
    found = {}
    for (tag, side), value in conductance.items():
        found[f"g_{side}_{tag}"] = value
        found[f"g8_{side}_{tag}"] = high[tag, side]
        found[f"hz8_{side}_{tag}"] = 8.00000036e9
        found[f"g12_{side}_{tag}"] = 1.2 * high[tag, side]
        found[f"hz12_{side}_{tag}"] = 12.5e9
        found[f"pad_{side}_{tag}"] = 0.5
    for tag in ("t1", "t0"):
        found[f"g_off_{tag}"] = taps_off
    for tag, _ in conductance:
        for group in devices.values():
            for device in group:
                for quantity in ("ids", "gm", "gds", "vds"):
                    found[f"{quantity}_{device.name}_{tag}"] = 1e-3
    return found, devices


def every_state(base=0.02):
    order = driver_runs.state_order()
    return {key: base * (1 + 0.01 * number) for number, key in enumerate(order)}


def test_read_driver_known_answer():
    conductance = every_state()
    high = {key: 1.1 * value for key, value in conductance.items()}
    found, devices = driver_log(conductance, high)
    read = driver_runs.read_driver(found, devices, "deck")
    assert read["rout"]["d1", "p"] == pytest.approx(50.0)
    assert read["rout"]["t0", "n"] == pytest.approx(1 / (0.02 * 1.07))
    assert read["rout_8ghz"]["t1", "n"] == pytest.approx(1 / (1.1 * 0.02 * 1.05))
    assert read["rout_12ghz"]["t1", "n"] == pytest.approx(1 / (1.2 * 1.1 * 0.02 * 1.05))
    # t1 pulls txn low and t0 txp, so the branches are taken on those sides
    assert read["branch_kohm"] == pytest.approx([1e-3 / (0.02 * 1.05 - 0.015), 1e-3 / (0.02 * 1.06 - 0.015)])


def test_state_order_and_labels():
    assert driver_runs.state_order()[:3] == [("d1", "p"), ("d1", "n"), ("d0", "p")]
    assert driver_runs.state_order()[-1] == ("t0", "n")
    assert driver_runs.state_label("short", "t1", "n") == "short transition data 1 txn"
    assert [driver_runs.low_side(tag) for tag in ("t1", "t0")] == ["n", "p"]


@pytest.mark.parametrize("change", ["missing", "missing12", "negative", "frequency", "frequency12", "taps"])
def test_read_driver_refuses(change):
    conductance = every_state()
    found, devices = driver_log(conductance, dict(conductance))
    if change == "missing":
        del found["g8_n_t0"]
    elif change == "missing12":
        del found["g12_p_d1"]
    elif change == "negative":
        found["g_p_d0"] = -0.02
    elif change == "frequency":
        found["hz8_p_d1"] = 4e9
    elif change == "frequency12":
        found["hz12_n_t1"] = 8e9
    else:
        found["g_off_t1"] = 0.05
    with pytest.raises(spice.SimulationError):
        driver_runs.read_driver(found, devices, "deck")


def test_driver_deck_holds_every_state():
    devices = driver_runs.output_devices(SPLIT_DRIVER)
    setup = spice.Setup("ss_0v665_100c")
    body = driver_runs.driver_deck(setup, {"main": 34, "post": 14, "pre": 0}, devices).body()
    assert body.count("\nop\n") == 4 and body.count("ac lin 26 1k 12.5g") == 8 and body.count("ac lin 1 1k 1k") == 2
    assert "let g8_p_d1 = conductance[16]" in body and "let hz12_n_t0 = hertz[25]" in body
    for kind, state in driver_runs.STATES:
        assert f'echo "pad_p_{kind}{state} = $&vp"' in body
    # Transition of data 1: main high, post and pre low
    transition = body.split('echo "pad_p_d0')[1].split('echo "pad_p_t1')[0]
    assert "alter vdmainp dc = 0.665" in transition and "alter vdpostp dc = 0.345" in transition


def test_high_points_sit_at_8_and_12g5():
    start, stop, count = 1e3, 12.5e9, 26
    assert driver_runs.HIGH_SWEEP == f"ac lin {count} 1k 12.5g"
    for index, hertz in driver_runs.HIGH_POINTS.values():
        assert abs(start + index * (stop - start) / (count - 1) - hertz) < driver_runs.HIGH_HZ_TOL / 1000


# ------------------------------------------------------------------------------
# Units of every code
# ------------------------------------------------------------------------------

PRESETS = {"taps0": {"main": 32, "post": 0, "pre": 0}, "short": {"main": 43, "post": 5, "pre": 0},
           "long": {"main": 34, "post": 14, "pre": 0}}


def test_unit_points_cover_every_code():
    points = driver_runs.unit_points(PRESETS)
    assert points[0] == (32, 0, 0) and points[15] == (17, 15, 0)
    assert sorted({main for main, _, _ in points}) == list(range(17, 44))
    assert {post for _, post, _ in points} == set(range(16))
    assert {pre for _, _, pre in points} == set(range(8))
    assert all(sum(point) <= 48 for point in points)
    assert (43, 5, 0) in points and (33, 15, 0) in points and (41, 0, 7) in points


def test_unit_points_refuse_a_main_past_48():
    with pytest.raises(ValueError):
        driver_runs.unit_points(dict(PRESETS, short={"main": 50, "post": 0, "pre": 0}))


def test_unit_errors_known_answer():
    points = [(31, 1, 0), (41, 0, 3)]
    currents = [{"main": 31 * 250e-6 * 0.85, "post": 250e-6, "pre": 0.0},
                {"main": 41 * 250e-6, "post": 0.0, "pre": 3 * 250e-6 * 1.02}]
    errors = driver_runs.unit_errors(points, currents, 250e-6)
    assert [row[3] for row in errors] == ["main", "post", "main", "pre"]
    assert [row[4] for row in errors] == pytest.approx([-15.0, 0.0, 0.0, 2.0])
    # A unit of half the current reads every tap at twice its units
    assert driver_runs.unit_errors(points[:1], currents[:1], 125e-6)[1][4] == pytest.approx(100.0)


def test_worst_unit_error_either_order():
    low, high = (31, 1, 0, "main", -3.0), (43, 5, 0, "post", 2.5)
    assert driver_runs.worst_unit_error([low, high]) == low
    assert driver_runs.worst_unit_error([high, low]) == low
    assert driver_runs.worst_unit_error([(20, 12, 0, "main", 1.0), (33, 15, 0, "main", -4.0)])[4] == -4.0
    assert driver_runs.worst_unit_error([(33, 15, 0, "main", -4.0), (20, 12, 0, "main", 1.0)])[4] == -4.0


@pytest.mark.parametrize("points, currents, unit", [
    ([(31, 1, 0)], [], 250e-6),
    ([(31, 1, 0)], [{"main": 7e-3}], 250e-6),
    ([(31, 1, 0)], [{"main": 7e-3, "post": float("nan")}], 250e-6),
    ([(31, 0, 0)], [{"main": 7e-3}], 0.0),
    ([], [], 250e-6)])
def test_unit_errors_refuse_garbled(points, currents, unit):
    with pytest.raises(ValueError):
        driver_runs.unit_errors(points, currents, unit)


def test_worst_unit_error_refuses_nothing():
    with pytest.raises(ValueError):
        driver_runs.worst_unit_error([])


def test_deemph_deck_prints_every_unit_point():
    devices = driver_runs.output_devices(SPLIT_DRIVER)
    body = driver_runs.deemph_deck(spice.Setup("tt_0v700_25c"), devices, PRESETS).body()
    points = driver_runs.unit_points(PRESETS)
    for index in range(len(points)):
        for device in devices["pairs"]:
            assert body.count(f'echo "ids_{device.name}_u{index} = ') == 1
    assert body.count("\nop\n") == 32 + len(points) - 16


# ------------------------------------------------------------------------------
# Drift points
# ------------------------------------------------------------------------------

def test_expected_levels_known_answer():
    codes = drift_runs.stage_codes({"main": 34, "post": 14, "pre": 0}, {"term": 59, "swing": 104})
    levels = drift_runs.expected_levels(codes, 0.7)
    assert levels["vdd"] == 0.7 and levels["ckn"] == pytest.approx(0.4)
    assert levels["dmainn"] == pytest.approx(0.38) and levels["dpostp"] == 0.7
    assert [levels[f"main{bit}"] for bit in (5, 4, 1, 0)] == [0.7, 0.0, 0.7, 0.0]
    assert levels["fterm5"] == 0.7 and levels["fterm2"] == 0.0 and levels["swing0"] == 0.0
    assert "fswing6" not in levels


def test_check_levels_refuses_the_header_supply():
    codes = {"term": 59, "swing": 104}
    moved = {f"level_{net}": value for net, value in drift_runs.expected_levels(codes, 0.63175).items()}
    drift_runs.check_levels(moved, codes, 0.63175)
    header = {f"level_{net}": value for net, value in drift_runs.expected_levels(codes, 0.665).items()}
    with pytest.raises(ValueError, match="off the supply"):
        drift_runs.check_levels(header, codes, 0.63175)
    header = dict(moved, level_term0=0.665)
    with pytest.raises(ValueError, match="term0"):
        drift_runs.check_levels(header, codes, 0.63175)
    del moved["level_dpren"]
    with pytest.raises(ValueError, match="dpren"):
        drift_runs.check_levels(moved, codes, 0.63175)


def test_check_temperature():
    text = "Doing analysis at TEMP = 50.000000 and TNOM = 27.000000\n" * 3
    drift_runs.check_temperature(text, 50.0)
    with pytest.raises(ValueError):
        drift_runs.check_temperature(text + "Doing analysis at TEMP = 100.000000 and TNOM = 27\n", 50.0)
    with pytest.raises(ValueError):
        drift_runs.check_temperature("no analysis", 50.0)


@pytest.mark.skipif(not (shutil.which("ngspice") and os.environ.get("PDK_ROOT")), reason="needs ngspice and the kit")
def test_a_later_vdd_param_moves_every_source(tmp_path):
    """The stage's own sources, run through the corner's header with the
    point's supply as a deck param, as drift_runs does."""
    deck = driver_runs.Deck()
    driver_runs.stage(deck)
    driver_runs.forced_copy(deck)
    deck.lines = [line for line in deck.lines if line[0] in "v"]
    deck.run("op", *drift_runs.level_lines(drift_runs.STAGE_CODES))
    codes = drift_runs.stage_codes({"main": 34, "post": 14, "pre": 0}, {"term": 59, "swing": 104})
    params = (driver_runs.preset_params({"main": 34, "post": 14, "pre": 0})
              | driver_runs.forced_params({"main": 34, "post": 14, "pre": 0}, 59)
              | spice.code_params("term", 59, 6) | spice.code_params("swing", 104, 7))
    setup = spice.Setup("ss_0v665_100c", circuits=False)
    found = spice.values(spice.run(deck.body(), tmp_path, "moved", setup, params=params | {"vdd": 0.63175}))
    drift_runs.check_levels(found, codes, 0.63175)
    found = spice.values(spice.run(deck.body(), tmp_path, "header", setup, params=params))
    with pytest.raises(ValueError):
        drift_runs.check_levels(found, codes, 0.63175)


def test_deviation_known_answer_and_sign():
    assert drift_runs.deviation_pct([412.0, 388.0, 400.0], 400.0) == pytest.approx([3.0, -3.0, 0.0])
    for values, reference in (([], 400.0), ([float("nan")], 400.0), ([400.0], 0.0), ([400.0], float("nan"))):
        with pytest.raises(ValueError):
            drift_runs.deviation_pct(values, reference)


def test_drift_rows_refuse_missing_codes(tmp_path):
    setup = spice.Setup("ss_0v665_100c")
    presets = {name: preset for name, preset in code_words.presets().items() if name in ("taps0", "long")}
    points = [(0.0, 0.63175), (100.0, 0.665)]
    with pytest.raises(ValueError, match="no tracked codes"):
        drift_runs.drift_rows(tmp_path, setup, points, {(0.0, 0.63175): {"term": 50, "swing": 105}},
                              {"term": 59, "swing": 104}, presets)
    with pytest.raises(ValueError):
        drift_runs.drift_rows(tmp_path, setup, points, {point: {"term": 64, "swing": 100} for point in points},
                              {"term": 59, "swing": 104}, presets)


@pytest.mark.skipif(not (shutil.which("ngspice") and os.environ.get("PDK_ROOT")), reason="needs ngspice and the kit")
def test_paired_admittance_against_a_known_network(tmp_path):
    # 1/50 + 1/100 S into fp and 1/40 + 1/100 S into fn, with a real cross
    # term and capacitors at both pads and between them
    deck = driver_runs.Deck()
    deck.add("vfp fp 0 dc 0.5 ac 0", "vfn fn 0 dc 0.4 ac 0", "r1 fp 0 50", "r2 fn 0 40", "r3 fp fn 100",
             "c1 fp 0 200f", "c2 fn 0 200f", "c3 fp fn 5f")
    driver_runs.paired_admittance(deck, "known")
    for pad, side in driver_runs.SIDES:
        driver_runs.stage_admittance(deck, pad, f"{side}_alone")
    found = spice.values(spice.run(deck.body(), tmp_path, "paired", spice.Setup("tt_0v700_25c", circuits=False)))
    assert found["g_p_known"] == pytest.approx(0.03, rel=1e-6)
    assert found["g_n_known"] == pytest.approx(0.035, rel=1e-6)
    assert found["g_p_alone"] == pytest.approx(found["g_p_known"], rel=1e-6)
    assert found["g_n_alone"] == pytest.approx(found["g_n_known"], rel=1e-6)


def drift_log():
    found = {"pad_p_taps0_d1": 0.70, "pad_n_taps0_d1": 0.50, "pad_p_taps0_d0": 0.50, "pad_n_taps0_d0": 0.70}
    for preset, base in (("taps0", 0.02), ("long", 0.025)):
        for number, (tag, side) in enumerate(driver_runs.state_order()):
            found[f"g_{side}_{preset}_{tag}"] = base * (1 + 0.01 * number)
    return found


def test_read_point_known_answer():
    read = drift_runs.read_point(drift_log(), ("taps0", "long"), "deck")
    assert read["swing"] == pytest.approx(0.4)
    assert len(read["rout"]) == 16
    assert read["rout"][0] == pytest.approx(50.0)
    assert read["rout"][8] == pytest.approx(40.0)
    assert read["rout"][15] == pytest.approx(1 / (0.025 * 1.07))


@pytest.mark.parametrize("key, value", [("g_n_long_t0", None), ("g_p_taps0_d0", -0.02), ("pad_n_taps0_d0", None),
                                        ("pad_n_taps0_d0", 0.60)])
def test_read_point_refuses(key, value):
    found = drift_log()
    if value is None:
        del found[key]
    else:
        found[key] = value
    with pytest.raises(spice.SimulationError):
        drift_runs.read_point(found, ("taps0", "long"), "deck")
