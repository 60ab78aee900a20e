# ==============================================================================
# test_link.py : known answers of the link model
# ==============================================================================

import dataclasses
import math
import sys

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import erf, ndtr

from zardo import channel, link, prbs
from zardo_sim import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import link_runs  # noqa: E402

UI = link.UI
LOSSLESS = channel.Line(r_dc=0.0, r_skin=0.0, inductance=2500 * 120e-12, capacitance=120e-12, tan_delta=0.0)
LINE = channel.Channel("lossless", "test line", (channel.Trace(LOSSLESS, 0.05, 1),))
DELAY = 0.05 * math.sqrt(LOSSLESS.inductance * LOSSLESS.capacitance)


def gaussian(rj, noise):
    """A budget of random jitter and noise alone."""
    return link.Budget((("rj", rj, "s", True, "test"), ("noise", noise, "V", True, "test")))


def one_pole(tau, unit=250e-6):
    """A driver whose only pole is tau: 50 ohm each end, no far-end pad, no edge."""
    return link.Driver(unit_current_a=unit, r_side_ohm=50.0, c_tx_f=tau / 25.0, edge_s=0.0, c_far_f=0.0)


# ------------------------------------------------------------------------------
# Channel, driver and pulse
# ------------------------------------------------------------------------------

def test_transimpedance_is_half_the_thevenin_s21():
    driver = link.Driver(unit_current_a=1e-3, r_side_ohm=50.0, c_tx_f=0.0, edge_s=0.0, c_far_f=0.0)
    f = np.linspace(0, 40e9, 81)
    for which in ("short", "long"):
        assert np.allclose(link.transimpedance(driver, which, f), 25 * channel.s21(channel.CHANNELS[which], f),
                           rtol=1e-9, atol=1e-9)


def test_pulse_of_one_pole_behind_lossless_line():
    tau = 5e-12
    pulse = link.pulse_response(one_pole(tau), LINE)
    t = (pulse.first + np.arange(pulse.samples.size)) * pulse.step - DELAY
    rising = (t > 0) & (t < UI)
    falling = t >= UI
    expected = np.where(rising, 1 - np.exp(-t / tau), 0.0)
    expected[falling] = (1 - math.exp(-UI / tau)) * np.exp(-(t[falling] - UI) / tau)
    expected *= 25.0
    # The corners at 0 and 1 UI alias on the grid of UI/40, as any kink does
    away = (np.abs(t) > 4 * pulse.step) & (np.abs(t - UI) > 4 * pulse.step)
    assert np.max(np.abs(pulse.samples - expected)[away]) < 0.002 * 25
    assert pulse.samples.sum() * pulse.step == pytest.approx(25 * UI, rel=1e-3)
    assert pulse.peak_time == pytest.approx(DELAY + UI, abs=pulse.step)


def test_long_pulse_delay_and_area():
    driver = link.Driver(unit_current_a=1e-3, r_side_ohm=50.0, c_tx_f=150e-15, edge_s=8e-12)
    pulse = link.pulse_response(driver, "long")
    assert pulse.peak_time == pytest.approx(channel.LONG.delay, abs=3 * UI)
    dc = link.transimpedance(driver, "long", np.array([0.0])).real[0]
    assert pulse.samples.sum() * pulse.step == pytest.approx(dc * UI, rel=0.02)


# ------------------------------------------------------------------------------
# Bit loop
# ------------------------------------------------------------------------------

def test_bit_loop_taps_by_hand():
    bits = np.array([1, 0, 0], dtype=np.int8)
    single = np.array([1.0])
    assert np.allclose(link.bit_loop(bits, 1.0, 0.0, 0.0, 1.0, single, 0, 1), [1, -1, -1])
    # post takes the bit before, pre the bit after, both subtract
    assert np.allclose(link.bit_loop(bits, 1.0, 1.0, 0.0, 1.0, single, 0, 1), [2, -2, 0])
    assert np.allclose(link.bit_loop(bits, 1.0, 0.0, 1.0, 1.0, single, 0, 1), [2, 0, -2])
    # a pulse of two UIs, placed one sample late, wraps round the period
    spread = np.array([1.0, 0.5])
    assert np.allclose(link.bit_loop(bits, 2.0, 0.0, 0.0, 0.5, spread, 1, 1), [-1.5, 0.5, -0.5])


def test_far_end_is_linear_in_unit_current():
    bits = prbs.prbs7(127)
    driver = link.Driver(unit_current_a=200e-6, r_side_ohm=48.0, c_tx_f=200e-15, edge_s=8e-12)
    _, single = link.far_end(driver, "short", (32, 4, 1), bits)
    _, double = link.far_end(dataclasses.replace(driver, unit_current_a=400e-6), "short", (32, 4, 1), bits)
    assert np.allclose(double, 2 * single)
    settled = link.far_end(driver, "short", (32, 0, 0), np.array([1] * 64 + [0] * 64))[1]
    dc = link.transimpedance(driver, "short", np.array([0.0])).real[0]
    assert settled.max() == pytest.approx(32 * 200e-6 * dc, rel=0.01)


# ------------------------------------------------------------------------------
# Eyes and the short-channel bound
# ------------------------------------------------------------------------------

def test_short_bound_one_pole_lossless():
    tau, window = 5e-12, 0.65
    driver = one_pole(tau)
    amplitude = 48 * driver.unit_current_a * 25.0
    expected = 2 * amplitude * math.tanh((1 - window) * UI / (2 * tau))
    assert link.short_bound(driver, window, which=LINE) == pytest.approx(expected, rel=0.01)
    assert link.short_bound(driver, window, units=24, which=LINE) == pytest.approx(expected / 2, rel=0.01)


def test_eye_of_isolated_bit_one_pole():
    tau, window = 10e-12, 0.45
    driver = one_pole(tau)
    a = 32 * driver.unit_current_a * 25.0
    w = window * UI
    peak = a - 2 * a * math.exp(-UI / tau)

    # PRBS7 holds 0000001 then 0: the isolated one rises from -a and falls from
    # its peak, and its window is balanced between the two
    def gap(start):
        return (a - 2 * a * math.exp(-start / tau)) - (-a + (a + peak) * math.exp(-(start + w - UI) / tau))

    start = brentq(gap, UI - w, UI)
    expected = 2 * (a - 2 * a * math.exp(-start / tau))
    height = link.eye_height(driver, LINE, (32, 0, 0), prbs.prbs7(127), window)
    assert height == pytest.approx(expected, rel=0.015)


def test_eye_narrows_with_window_and_edge():
    bits = prbs.prbs7(127)
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    wide = link.eye_height(driver, "short", (32, 6, 0), bits, 0.65)
    narrow = link.eye_height(driver, "short", (32, 6, 0), bits, 0.45)
    slow = link.eye_height(dataclasses.replace(driver, edge_s=14e-12), "short", (32, 6, 0), bits, 0.65)
    assert narrow > wide > slow > 0


# ------------------------------------------------------------------------------
# Bathtub and error rate
# ------------------------------------------------------------------------------

def test_bathtub_noise_only_known_answer():
    # Little ISI: a 2 mV eye a side with 1 mV of noise errs at Q(2) mid-eye, and
    # at Q(4) with half the noise
    driver = one_pole(5e-12, unit=2e-3 / (32 * 25.0))
    bits = prbs.prbs7(127)
    for noise, answer in ((1e-3, ndtr(-2.0)), (0.5e-3, ndtr(-4.0))):
        phase, rates = link.bathtub(driver, LINE, (32, 0, 0), bits, gaussian(0.0, noise))
        # The pulse peaks at the end of its own UI, where the phase is UI/2.
        # Two steps before it the pole has settled and the kink's alias is gone.
        middle = len(phase) // 2 - 2
        assert rates[middle] == pytest.approx(math.log10(answer), abs=0.01)
        best, at = link.error_rate(driver, LINE, (32, 0, 0), bits, gaussian(0.0, noise))
        assert rates[middle] - 0.05 < best <= rates[middle]


def test_error_rate_best_phase_and_jitter():
    bits = prbs.prbs7(127)
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    phase, rates = link.bathtub(driver, "long", (32, 14, 2), bits, gaussian(0.3e-12, 10e-3))
    best, at = link.error_rate(driver, "long", (32, 14, 2), bits, gaussian(0.3e-12, 10e-3))
    assert best == pytest.approx(rates.min())
    assert at == phase[np.argmin(rates)]
    assert rates[0] > best + 1 and rates[-1] > best + 1
    jittery, _ = link.error_rate(driver, "long", (32, 14, 2), bits, gaussian(3e-12, 10e-3))
    assert jittery > best


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

def test_training_adds_post_only_where_it_helps():
    bits = prbs.prbs7(127)
    # No ISI: every post or pre unit closes the eye, and main units open it
    best, trace = link.train(one_pole(3e-12), LINE, 0.45, bits)
    assert best == link.Preset(48, 0, 0)
    assert all(entry.preset.post == entry.preset.pre == 0 for entry in trace)
    # The long channel wants a strong post-cursor
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    best, trace = link.train(driver, "long", 0.45, bits)
    assert best.post >= 10
    eyes = [entry.eye_v for entry in trace]
    assert trace[0].preset == link.Preset(32, 0, 0) and eyes[0] < 0 < eyes[-1]
    assert all(later > earlier for earlier, later in zip(eyes, eyes[1:]))


def test_training_plot(tmp_path):
    trace = [link.TrainingStep(0, link.Preset(32, 0, 0), -0.02), link.TrainingStep(1, link.Preset(32, 1, 0), 0.01)]
    link.plot_training(tmp_path / "training.png", trace, "test")
    assert 0 < (tmp_path / "training.png").stat().st_size < 100_000
    with pytest.raises(ValueError):
        link.plot_training(tmp_path / "empty.png", [])


# ------------------------------------------------------------------------------
# Driver from the block runs
# ------------------------------------------------------------------------------

def run_figures(driver, preset, which="long"):
    """The deck's far-end levels that a known driver gives at a preset."""
    dc = link.transimpedance(driver, which, np.array([0.0])).real[0]
    side = driver.side_unit_ratio * (preset[1] + preset[2])
    figures = {"r_side_ohm": driver.r_side_ohm}
    for state, units in (("run", preset[0] - side), ("edge", preset[0] + side)):
        level = units * driver.unit_current_a * dc
        figures |= {f"{state}1_rxp": 0.6 + level / 2, f"{state}1_rxn": 0.6 - level / 2,
                    f"{state}0_rxp": 0.6 - level / 2, f"{state}0_rxn": 0.6 + level / 2}
        figures |= {f"{state}1_txn": 0.55 - level / 2, f"{state}0_txp": 0.55 - level / 2}
    return figures


KNOWN = link.Driver(unit_current_a=240e-6, r_side_ohm=48.0, c_tx_f=300e-15, edge_s=7e-12, c_far_f=180e-15,
                    side_unit_ratio=1.06, c_tx_rise_f=180e-15)


def test_driver_from_runs_known_answer():
    for preset, which in (((43, 5, 0), "short"), ((34, 10, 3), "long")):
        built = link.Driver.from_runs(run_figures(KNOWN, preset, which), 7e-12, 300e-15, 180e-15, 1.2, preset,
                                      "ss_0v665_100c", which)
        assert built.r_side_ohm == pytest.approx(48.0, rel=1e-9)
        assert built.c_tx_f == pytest.approx(300e-15, rel=1e-9)
        assert built.c_tx_rise_f == pytest.approx(180e-15, rel=1e-9)
        assert built.c_far_f == pytest.approx(180e-15)
        assert built.unit_current_a == pytest.approx(240e-6, rel=1e-9)
        assert built.side_unit_ratio == pytest.approx(1.06, rel=1e-9)
        assert built.corner == "ss_0v665_100c"
    # With the taps at zero the two steps agree and the ratio stays 1
    built = link.Driver.from_runs(run_figures(KNOWN, (32, 0, 0)), 7e-12, 300e-15, 180e-15, 1.2, (32, 0, 0))
    assert built.unit_current_a == pytest.approx(240e-6, rel=1e-9) and built.side_unit_ratio == 1.0


def test_equal_capacitances_reduce_to_one_side():
    # The single-side model: 1/r + jwc, times the steered current
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=210e-15, edge_s=7e-12, c_far_f=180e-15)
    f = np.linspace(0, 40e9, 161)
    (a, b), (c, d) = channel.abcd(channel.LONG, f)
    omega = 2 * np.pi * f
    y_far = 1 / 50 + 1j * omega * 180e-15
    single = 1 / ((1 / 48.5 + 1j * omega * 210e-15) * (a + b * y_far) + c + d * y_far)
    assert driver.c_tx_rise_f == driver.c_tx_f
    assert np.allclose(link.transimpedance(driver, "long", f), single, rtol=1e-12, atol=0)
    both = dataclasses.replace(driver, c_tx_rise_f=210e-15)
    bits = prbs.prbs7(127)
    assert link.eye_height(both, "long", (34, 14, 0), bits, 0.45) == link.eye_height(driver, "long", (34, 14, 0),
                                                                                      bits, 0.45)


def test_two_sides_average_their_pulses():
    # Each side settles with its own capacitance, and the differential far end
    # holds the mean of the two sides' pulses
    falling = one_pole(8e-12)
    rising = one_pole(4e-12)
    both = dataclasses.replace(falling, c_tx_rise_f=rising.c_tx_f)
    pulses = [link.pulse_response(driver, LINE) for driver in (falling, rising, both)]
    first = min(pulse.first for pulse in pulses)
    size = max(pulse.first + pulse.samples.size for pulse in pulses) - first

    def padded(pulse):
        out = np.zeros(size)
        out[pulse.first - first:pulse.first - first + pulse.samples.size] = pulse.samples
        return out

    mean = (padded(pulses[0]) + padded(pulses[1])) / 2
    assert np.max(np.abs(padded(pulses[2]) - mean)) < 1e-4 * mean.max()
    # and the eye of the pair lies between those of the two sides
    bits = prbs.prbs7(127)
    heights = [link.eye_height(driver, LINE, (32, 0, 0), bits, 0.65) for driver in (falling, both, rising)]
    assert heights[0] < heights[1] < heights[2]


# ------------------------------------------------------------------------------
# TX node from the pads' edges
# ------------------------------------------------------------------------------

def test_pad_step_of_one_pole_and_its_fit():
    # 50 ohm behind a matched lossless line with no far-end pad: the pad is
    # 25 ohm and c_tx, a single pole whose 20-80% time is tau ln 4
    driver = link.Driver(unit_current_a=1.0, r_side_ohm=50.0, c_tx_f=200e-15, edge_s=0.0, c_far_f=0.0)
    t, v = link.pad_step(driver, LINE, 200e-15)
    tau = 25.0 * 200e-15
    after = t > 10e-12
    assert np.allclose(v[after], -25.0 * (1 - np.exp(-t[after] / tau)), atol=0.01 * 25)
    assert link.pad_edge_time(t, v, t[0], t[-1]) == pytest.approx(tau * math.log(4), rel=0.02)
    assert link.fitted_capacitance(driver, LINE, tau * math.log(4)) == pytest.approx(200e-15, rel=0.02)
    assert link.fitted_capacitance(driver, LINE, 2 * tau * math.log(4)) == pytest.approx(400e-15, rel=0.02)


def test_pad_edge_time_either_direction():
    t = np.arange(0, 1500e-12, 0.5e-12)
    tau = 6e-12
    fall = 0.7 - 0.3 * np.where(t > 500e-12, 1 - np.exp(-(t - 500e-12) / tau), 0.0)
    assert link.pad_edge_time(t, fall, 300e-12, 1000e-12) == pytest.approx(tau * math.log(4), rel=0.02)
    assert link.pad_edge_time(t, 1.2 - fall, 300e-12, 1000e-12) == pytest.approx(tau * math.log(4), rel=0.02)
    with pytest.raises(ValueError):
        link.pad_edge_time(t, fall, 600e-12, 1000e-12)
    with pytest.raises(ValueError):
        link.pad_edge_time(t, fall, 300e-12, 550e-12)
    with pytest.raises(ValueError):
        link.fitted_capacitance(one_pole(5e-12), LINE, 0.1e-12)
    with pytest.raises(ValueError):
        link.fitted_capacitance(one_pole(5e-12), LINE, math.nan)


def write_driver_run(folder, driver, preset, which):
    """The files of a link_driver run whose stage is the known driver: far-end
    levels, admittance sweeps, and pads whose edges come from pad_step."""
    figures = run_figures(driver, preset, which)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "link_driver.log").write_text("".join(f"{name} = {value:.12g}\n" for name, value in figures.items()
                                                    if name != "r_side_ohm"))
    f = np.logspace(6, math.log10(40e9), 94)
    rows = np.column_stack([f, np.full(f.size, 1 / driver.r_side_ohm), 2 * np.pi * f * 350e-15,
                            np.full(f.size, 1 / driver.r_side_ohm), 2 * np.pi * f * 200e-15])
    for state in ("run", "edge"):
        np.savetxt(folder / f"admittance_{state}.txt", rows, header="frequency yp yp yn yn", comments="")

    t = np.arange(0, 1500e-12, 0.5e-12)

    def shape(c_tx, at):
        step_t, step_v = link.pad_step(driver, which, c_tx)
        return np.interp(t - at, step_t, step_v / step_v[np.searchsorted(step_t, 300e-12)], left=0.0)

    sigma = driver.edge_s / link.EDGE_SIGMAS
    itap = 5e-3 * (erf((t - 500e-12) / (sigma * math.sqrt(2))) - erf((t - 1125e-12) / (sigma * math.sqrt(2))))
    fall, rise = driver.c_tx_f, driver.c_tx_rise_f
    txn = 0.68 - 0.25 * shape(fall, 500e-12) + 0.25 * shape(rise, 1125e-12)
    txp = 0.43 + 0.25 * shape(rise, 500e-12) - 0.25 * shape(fall, 1125e-12)
    np.savetxt(folder / "edge.txt", np.column_stack([t, itap, txp - txn, txp - txn, txp, txn]),
               header="time itap vpad vin v(txp) v(txn)", comments="")


def test_saved_driver_known_answer(tmp_path):
    known = dataclasses.replace(KNOWN, edge_s=6e-12)
    for preset, which in (((43, 5, 0), "short"), ((34, 14, 0), "long")):
        write_driver_run(tmp_path / which, known, preset, which)
        built, details = link_runs.saved_driver(tmp_path / which, 1.2, "ss_0v665_100c", which, preset)
        assert built.edge_s == pytest.approx(6e-12, rel=0.02)
        assert built.r_side_ohm == pytest.approx(48.0, rel=1e-9)
        assert built.c_tx_f == pytest.approx(300e-15, rel=0.03)
        assert built.c_tx_rise_f == pytest.approx(180e-15, rel=0.03)
        assert built.unit_current_a == pytest.approx(240e-6, rel=0.01)
        assert built.side_unit_ratio == pytest.approx(1.06, rel=0.01)
        assert details["c_edge_txp_ff"] == pytest.approx(350.0) and details["c_edge_txn_ff"] == pytest.approx(200.0)
        assert details["pad_fall_ps"] > details["pad_rise_ps"]


def test_side_units_weigh_post_and_pre():
    bits = prbs.prbs7(127)
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    heavy = dataclasses.replace(driver, side_unit_ratio=1.25)
    assert np.allclose(link.far_end(heavy, "short", (32, 8, 4), bits)[1],
                       link.far_end(driver, "short", (32, 10, 5), bits)[1])
    assert np.allclose(link.far_end(heavy, "short", (32, 0, 0), bits)[1],
                       link.far_end(driver, "short", (32, 0, 0), bits)[1])


def test_tap_edge_known_answer():
    t = np.arange(0, 1450e-12, 0.5e-12)
    sigma = 7e-12 / link.EDGE_SIGMAS
    step = 0.5 * (1 + erf((t - 510e-12) / (sigma * math.sqrt(2)))) - 0.5 * (1 + erf((t - 1135e-12) / (sigma * math.sqrt(2))))
    current = 8e-3 * (2 * step - 1) + 1e-3
    edge, swing = link_runs.tap_edge(t, current, link_runs.LOW_WINDOW, link_runs.HIGH_WINDOW)
    assert edge == pytest.approx(7e-12, rel=0.02)
    assert swing == pytest.approx(16e-3, rel=1e-3)
    with pytest.raises(ValueError):
        link_runs.tap_edge(t, -current, link_runs.LOW_WINDOW, link_runs.HIGH_WINDOW)


def test_lane_eye_reads_a_model_waveform(tmp_path):
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    bits = prbs.prbs7(254)
    t, v = link.far_end(driver, "long", (32, 14, 2), bits)
    tiled = np.tile(v, 3)
    times = np.arange(tiled.size) * (t[1] - t[0])
    rows = np.column_stack([times, 0.6 + tiled / 2, 0.6 - tiled / 2])
    path = tmp_path / "lane.dat"
    np.savetxt(path, rows, header="time v(rxp) v(rxn)", comments="")
    measured, errors = link_runs.lane_eye(path, 0.45)
    assert errors == 0
    assert measured.height == pytest.approx(link.eye_height(driver, "long", (32, 14, 2), bits, 0.45), rel=1e-6)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("preset", [(49, 0, 0), (40, 9, 0), (32, 16, 0), (32, 12, 5), (15, 0, 0), (32, -1, 0),
                                    (32.0, 0, 0), (32, 0), {"main": 32, "post": 0}])
def test_bad_presets_raise(preset):
    with pytest.raises(ValueError):
        link.Preset.of(preset)


def test_bad_inputs_raise():
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    bits = prbs.prbs7(127)
    with pytest.raises(ValueError):
        link.Driver(unit_current_a=0.0, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    with pytest.raises(ValueError):
        link.Driver(unit_current_a=250e-6, r_side_ohm=math.nan, c_tx_f=200e-15, edge_s=7e-12)
    with pytest.raises(ValueError):
        link.far_end(driver, "medium", (32, 0, 0), bits)
    with pytest.raises(ValueError):
        link.far_end(driver, "short", (32, 0, 0), np.array([1, 2, 0]))
    with pytest.raises(ValueError):
        link.far_end(driver, "short", (32, 0, 0), bits, step=UI / 41)
    with pytest.raises(ValueError):
        link.short_bound(driver, units=49)
    with pytest.raises(ValueError):
        link.bathtub(driver, "short", (32, 0, 0), bits, gaussian(0.0, 0.0))
    figures = run_figures(driver, (43, 5, 0))
    for broken in ({k: v for k, v in figures.items() if k != "edge1_rxp"},
                   figures | {"run1_rxn": math.nan},
                   figures | {"edge1_rxp": figures["edge0_rxp"], "edge1_rxn": figures["edge0_rxn"]},
                   figures | {"run1_rxp": figures["run0_rxp"], "run1_rxn": figures["run0_rxn"]},
                   figures | {"edge1_rxp": figures["run1_rxp"], "edge1_rxn": figures["run1_rxn"],
                              "edge0_rxp": figures["run0_rxp"], "edge0_rxn": figures["run0_rxn"]}):
        with pytest.raises(ValueError):
            link.Driver.from_runs(broken, 7e-12, 300e-15, 200e-15, 1.0, (43, 5, 0))
    with pytest.raises(ValueError):
        link.Driver.from_runs(figures, 7e-12, 300e-15, 200e-15, 1.0, (43, 5, 0, 1))
    with pytest.raises(ValueError):
        # post and pre at zero, yet the edge step stands above the run's
        link.Driver.from_runs(figures, 7e-12, 300e-15, 200e-15, 1.0, (43, 0, 0))
    with pytest.raises(ValueError):
        link.Driver.from_runs(figures, 7e-12, math.nan, 200e-15, 1.0, (43, 5, 0))


MUX_LINES = ("xmuxpre a b c zardo_mux_cml ipd=1.0m trim=1.3f\n"
             "xmuxmain a b c zardo_mux_cml ipd=2.8m\n"
             "xmuxpost a b c zardo_mux_cml ipd=1.5m trim=2.3f\n")


def test_top_settings_known_answer_and_missing():
    top = MUX_LINES + "xclkbuf p n zardo_clkbuf itail=2m cload=3f\n"
    found = link_runs.top_settings(top)
    assert found == {"pre_ipd": pytest.approx(1.0e-3), "main_ipd": pytest.approx(2.8e-3),
                     "post_ipd": pytest.approx(1.5e-3), "pre_trim": pytest.approx(1.3e-15), "main_trim": 0.0,
                     "post_trim": pytest.approx(2.3e-15), "clock_itail": pytest.approx(2e-3)}
    defaults = link_runs.top_settings(MUX_LINES.replace("ipd=2.8m", "") + "xclkbuf p n zardo_clkbuf\n")
    assert defaults["main_ipd"] > 0 and defaults["clock_itail"] > 0
    with pytest.raises(ValueError):
        link_runs.top_settings("xclkbuf p n zardo_clkbuf itail=2m\n")
    with pytest.raises(ValueError):
        link_runs.top_settings(MUX_LINES.replace("xmuxpost", "xmuxother") + "xclkbuf p n zardo_clkbuf\n")


DRIVER_CELL = """.subckt zardo_driver prep pren mainp mainn postp postn txp txn vbn vdd vss
Nmainp  txn  mainp  smain  vss  nmos_rvt l=20n nfin=600
Nmainn  txp  mainn  smain  vss  nmos_rvt l=20n nfin=600
{split}Npostp  txp  postp  spost  vss  nmos_rvt l=20n nfin=280
Npostn  txn  postn  spost  vss  nmos_rvt l=20n nfin=280
Nmsw5   smain  main5  tmain5  vss  nmos_lvt  l=20n nfin=3840
Rtpf    txp  lpf  31.2
Nspf    lpf  vss  vdd  vdd  pmos_slvt l=20n nfin=184
.ends zardo_driver
"""


def test_main_pair_found_from_the_netlist():
    plain = DRIVER_CELL.format(split="")
    assert link_runs.pair_devices(plain, "main") == (["nmainn"], ["nmainp"])
    assert link_runs.pair_devices(plain, "post") == (["npostp"], ["npostn"])
    split = DRIVER_CELL.format(split="Nmainlp txn mainp smainl vss nmos_rvt l=20n nfin=300\n"
                                     "Nmainln txp mainn smainl vss nmos_rvt l=20n nfin=300\n")
    assert link_runs.pair_devices(split, "main") == (["nmainn", "nmainln"], ["nmainp", "nmainlp"])
    text = link_runs.deck_text(split, "short")
    assert "zardo_channel_short" in text and "<" not in text.replace("<=", "")
    assert ("let itap = @n.xdrv.nmainp[ids] + @n.xdrv.nmainlp[ids] - @n.xdrv.nmainn[ids] - @n.xdrv.nmainln[ids]"
            in text)
    for broken in (plain.replace("zardo_driver", "zardo_other"), plain.replace("Nmainn  txp", "Nmainn  txq")):
        with pytest.raises(ValueError):
            link_runs.pair_devices(broken, "main")


def test_admittance_table_read(tmp_path):
    path = tmp_path / "admittance.txt"
    path.write_text(" frequency yp yp yn yn\n 1e6 0.02 1e-6 0.022 2e-5\n 1e9 0.021 1e-3 0.024 2e-3\n")
    f, yp, yn = link_runs.admittance(path)
    assert f.tolist() == [1e6, 1e9]
    assert yp[1] == pytest.approx(0.021 + 1e-3j) and yn[0] == pytest.approx(0.022 + 2e-5j)
    for text in (" frequency yp yn\n 1e6 0.02 0.022\n", " frequency yp yp yn yn\n 1e9 0.02 1e-6 0.022 2e-5\n"
                 " 1e6 0.021 1e-3 0.024 2e-3\n", " frequency yp yp yn yn\n 1e6 0.02 nan 0.022 2e-5\n"
                 " 1e9 0.021 1e-3 0.024 2e-3\n"):
        path.write_text(text)
        with pytest.raises(spice.SimulationError):
            link_runs.admittance(path)
    with pytest.raises(spice.SimulationError):
        link_runs.admittance(tmp_path / "missing.txt")


def test_edge_capacitance_floor_and_fit():
    # A pad edge slower than the bare driver's gives a fitted node; one as fast
    # as the driver's own edge stands at the floor, flagged
    driver = link.Driver(1.0, 50.0, link.PAD_F, 6e-12, link.PAD_F)
    t, v = link.pad_step(driver, "short", 150e-15)
    slow = link.pad_edge_time(t, v, t[0], t[-1])
    fitted, floored = link.edge_capacitance(driver, "short", slow)
    assert not floored
    assert fitted == pytest.approx(150e-15, rel=1e-3)
    t, v = link.pad_step(driver, "short", link.FIT_RANGE[0])
    fastest = link.pad_edge_time(t, v, t[0], t[-1])
    assert link.edge_capacitance(driver, "short", 0.9 * fastest) == (link.FIT_RANGE[0], True)
    with pytest.raises(ValueError):
        link.edge_capacitance(driver, "short", 1.0)
