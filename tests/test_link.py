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
        phase, rates = link.bathtub(driver, LINE, (32, 0, 0), bits, rj_rms=0.0, noise_rms=noise)
        # The pulse peaks at the end of its own UI, where the phase is UI/2.
        # Two steps before it the pole has settled and the kink's alias is gone.
        middle = len(phase) // 2 - 2
        assert rates[middle] == pytest.approx(math.log10(answer), abs=0.01)
        best, at = link.error_rate(driver, LINE, (32, 0, 0), bits, rj_rms=0.0, noise_rms=noise)
        assert rates[middle] - 0.05 < best <= rates[middle]


def test_error_rate_best_phase_and_jitter():
    bits = prbs.prbs7(127)
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    phase, rates = link.bathtub(driver, "long", (32, 14, 2), bits, noise_rms=10e-3)
    best, at = link.error_rate(driver, "long", (32, 14, 2), bits, noise_rms=10e-3)
    assert best == pytest.approx(rates.min())
    assert at == phase[np.argmin(rates)]
    assert rates[0] > best + 1 and rates[-1] > best + 1
    jittery, _ = link.error_rate(driver, "long", (32, 14, 2), bits, rj_rms=3e-12, noise_rms=10e-3)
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

def run_figures(driver):
    """The deck's figures that a known driver gives."""
    omega = 2 * math.pi * 8e9
    dc = link.transimpedance(driver, "long", np.array([0.0])).real[0]
    half = 32 * driver.unit_current_a * dc
    run = (32 - 16 * driver.side_unit_ratio) * driver.unit_current_a * dc
    return {"ac_f_low": 1e8, "ac_f_high": 8e9,
            "ac_yp_re_low": 1 / driver.r_side_ohm * 1.03, "ac_yn_re_low": 1 / driver.r_side_ohm * 0.97,
            "ac_yp_im_high": driver.c_tx_f * omega * 0.8, "ac_yn_im_high": driver.c_tx_f * omega * 1.2,
            "dc0_rxp": 0.6 - half / 2, "dc0_rxn": 0.6 + half / 2, "dc1_rxp": 0.6 + half / 2, "dc1_rxn": 0.6 - half / 2,
            "run0_rxp": 0.6 - run / 2, "run0_rxn": 0.6 + run / 2, "run1_rxp": 0.6 + run / 2, "run1_rxn": 0.6 - run / 2}


def test_driver_from_runs_known_answer():
    known = link.Driver(unit_current_a=240e-6, r_side_ohm=48.0, c_tx_f=210e-15, edge_s=7e-12, c_far_f=180e-15,
                        side_unit_ratio=1.06)
    built = link.Driver.from_runs(run_figures(known), 7e-12, 1.2)
    assert built.r_side_ohm == pytest.approx(48.0, rel=1e-9)
    assert built.c_tx_f == pytest.approx(210e-15, rel=1e-9)
    assert built.c_far_f == pytest.approx(180e-15)
    assert built.unit_current_a == pytest.approx(240e-6, rel=1e-9)
    assert built.side_unit_ratio == pytest.approx(1.06, rel=1e-9)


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
        link.bathtub(driver, "short", (32, 0, 0), bits, rj_rms=0.0, noise_rms=0.0)
    figures = run_figures(driver)
    for broken in ({k: v for k, v in figures.items() if k != "dc1_rxp"},
                   figures | {"ac_yp_im_high": math.nan},
                   figures | {"dc1_rxp": figures["dc0_rxp"], "dc1_rxn": figures["dc0_rxn"]},
                   figures | {"run1_rxp": figures["run0_rxp"], "run1_rxn": figures["run0_rxn"]}):
        with pytest.raises(ValueError):
            link.Driver.from_runs(broken, 7e-12, 1.0)


def test_top_settings_known_answer_and_missing():
    top = "xmuxmain a b c zardo_mux_cml ipd=2.8m\nxclkbuf p n zardo_clkbuf itail=2m cload=3f\n"
    assert link_runs.top_settings(top) == {"main_ipd": pytest.approx(2.8e-3), "clock_itail": pytest.approx(2e-3)}
    defaults = link_runs.top_settings("xmuxmain a b zardo_mux_cml\nxclkbuf p n zardo_clkbuf\n")
    assert defaults["main_ipd"] > 0 and defaults["clock_itail"] > 0
    with pytest.raises(ValueError):
        link_runs.top_settings("xclkbuf p n zardo_clkbuf itail=2m\n")
