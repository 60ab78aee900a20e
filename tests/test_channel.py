# ==============================================================================
# test_channel.py : channel model against its ngspice ladders
# ==============================================================================

import math

import numpy as np
import pytest

from zardo import channel
from zardo_sim import ladder, spice

RUNS = spice.ROOT / "build" / "tests" / "channel"
UI, EDGE, START = 62.5e-12, 15e-12, 100e-12


@pytest.fixture(scope="module", params=sorted(channel.CHANNELS))
def ladder_run(request):
    """AC and pulse runs of one committed ladder, once for the tests below."""
    which = channel.CHANNELS[request.param]
    return which, ladder.run_ladder(which, RUNS / request.param)


# ------------------------------------------------------------------------------
# Ladder against the model
# ------------------------------------------------------------------------------

def test_pulse_response(ladder_run):
    which, (_, _, _, t, v_p, v_n) = ladder_run
    dt = t[1] - t[0]
    assert dt == pytest.approx(1e-12, rel=1e-6)

    model = channel.pulse_response(which, channel.trapezoid(t, START, UI, EDGE), dt)
    peak = model.max()
    for side in (v_p, -v_n):
        assert side.max() == pytest.approx(peak, rel=0.03)
        assert abs(t[np.argmax(side)] - t[np.argmax(model)]) <= 2e-12
        assert np.sqrt(np.mean((side - model) ** 2)) < 0.01 * peak


def test_ac_loss(ladder_run):
    which, (f, s21_p, s21_n, _, _, _) = ladder_run
    at_nyquist = np.argmin(np.abs(f - 8e9))
    assert f[at_nyquist] == pytest.approx(8e9)

    model = channel.loss_db(which, f)
    band = (f >= 1e9) & (f <= 16e9)
    for s21 in (s21_p, s21_n):
        loss = -20 * np.log10(np.abs(s21))
        assert loss[at_nyquist] == pytest.approx(channel.TARGET_LOSS_DB[which.name], abs=0.5)
        assert np.max(np.abs(loss[band] - model[band])) < 0.5


# ------------------------------------------------------------------------------
# Known answers of the S21 code
# ------------------------------------------------------------------------------

LOSSLESS = channel.Line(r_dc=0.0, r_skin=0.0, inductance=2500 * 120e-12, capacitance=120e-12, tan_delta=0.0)
FREQUENCIES = np.linspace(0.1e9, 40e9, 400)


def test_model_losses_hit_targets():
    for name, which in channel.CHANNELS.items():
        assert channel.loss_db(which, [8e9])[0] == pytest.approx(channel.TARGET_LOSS_DB[name], abs=0.05)


def test_lossless_matched_line():
    length = 0.2
    line = channel.Channel("lossless", "test line", (channel.Trace(LOSSLESS, length, 1),))
    s11, s21 = channel.s_parameters(line, FREQUENCIES)
    delay = length * math.sqrt(LOSSLESS.inductance * LOSSLESS.capacitance)
    assert np.max(np.abs(np.abs(s21) - 1)) < 1e-9
    assert np.max(np.abs(s11)) < 1e-9
    assert np.max(np.abs(s21 * np.exp(2j * np.pi * FREQUENCIES * delay) - 1)) < 1e-9


def test_lossless_pulse_is_delayed_half_source():
    length = 0.15
    line = channel.Channel("lossless", "test line", (channel.Trace(LOSSLESS, length, 1),))
    dt = 1e-12
    delay_steps = round(length * math.sqrt(LOSSLESS.inductance * LOSSLESS.capacitance) / dt)
    t = np.arange(4096) * dt
    source = channel.trapezoid(t, START, UI, EDGE)
    response = channel.pulse_response(line, source, dt)
    expected = np.concatenate([np.zeros(delay_steps), source[:-delay_steps]]) / 2
    assert length * math.sqrt(LOSSLESS.inductance * LOSSLESS.capacitance) == pytest.approx(delay_steps * dt)
    assert np.max(np.abs(response - expected)) < 1e-9


def test_twice_the_length_twice_the_loss():
    single = channel.Channel("single", "test line", (channel.Trace(channel.BOARD, 0.1, 1),))
    double = channel.Channel("double", "test line", (channel.Trace(channel.BOARD, 0.2, 1),))
    band = FREQUENCIES[FREQUENCIES >= 1e9]
    assert np.allclose(channel.loss_db(double, band), 2 * channel.loss_db(single, band), rtol=2e-3)


def test_connector_reflects():
    s11_long, _ = channel.s_parameters(channel.LONG, [8e9])
    s11_short, _ = channel.s_parameters(channel.SHORT, [8e9])
    assert 20 * np.log10(abs(s11_long[0])) > 20 * np.log10(abs(s11_short[0])) + 10


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_negative_length_raises():
    with pytest.raises(ValueError):
        channel.Trace(channel.BOARD, -0.1, 4)


def test_missing_values_raise():
    with pytest.raises(TypeError):
        channel.Line(r_dc=8.0, r_skin=40.0)
    with pytest.raises(ValueError):
        channel.Line(r_dc=8.0, r_skin=None, inductance=333.6e-9, capacitance=133.4e-12, tan_delta=0.02)
    with pytest.raises(ValueError):
        channel.Line(r_dc=8.0, r_skin=40.0, inductance=333.6e-9, capacitance=float("nan"), tan_delta=0.02)
    with pytest.raises(ValueError):
        channel.Trace(None, 0.1, 4)
    with pytest.raises(ValueError):
        channel.Channel("empty", "no parts", ())


def test_negative_values_raise():
    with pytest.raises(ValueError):
        channel.Line(r_dc=8.0, r_skin=40.0, inductance=333.6e-9, capacitance=133.4e-12, tan_delta=-0.02)
    with pytest.raises(ValueError):
        channel.Connector(inductance=-0.7e-9, capacitance=0.12e-12)
    with pytest.raises(ValueError):
        channel.Trace(channel.BOARD, 0.1, 0)
