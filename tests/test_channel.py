# ==============================================================================
# test_channel.py : channel model against its ngspice ladders
# ==============================================================================

import math

import numpy as np
import pytest

from zardo import channel, spice

RUNS = spice.ROOT / "build" / "tests" / "channel"
UI, EDGE, START = 62.5e-12, 15e-12, 100e-12


def ngspice(name, body, which):
    """Run a deck around one channel in its own folder; returns the folder."""
    folder = RUNS / name
    spice.run(body, folder, name, spice.Setup("tt_0v700_25c", circuits=False), includes=[f"channels/{which.subcircuit}.sp"])
    return folder


def bench(which, analysis):
    """50 ohm source on each side, the n side driven inverted, 50 ohm loads."""
    pulse = "pulse(0 {} 100p 15p 15p 47.5p 1u)"
    return "\n".join([
        f"vsp sp 0 dc 0 ac 1 {pulse.format(1)}",
        f"vsn sn 0 dc 0 ac 1 {pulse.format(-1)}",
        "rsp sp inp 50",
        "rsn sn inn 50",
        f"xchannel inp inn outp outn {which.subcircuit}",
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Ladder against the model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(channel.CHANNELS))
def test_pulse_response(name):
    which = channel.CHANNELS[name]
    stop = which.delay + 3e-9
    folder = ngspice(f"pulse_{name}", bench(which, [
        f"tran 1p {stop * 1e12:.0f}p 0 1p",
        "linearize",
        "wrdata tran.txt v(outp) v(outn)"]), which)
    table = spice.read_table(folder / "tran.txt")
    t = table["time"]
    dt = t[1] - t[0]
    assert dt == pytest.approx(1e-12, rel=1e-6)

    model = channel.pulse_response(which, channel.trapezoid(t, START, UI, EDGE), dt)
    peak = model.max()
    for side in (table["v(outp)"], -table["v(outn)"]):
        assert side.max() == pytest.approx(peak, rel=0.03)
        assert abs(t[np.argmax(side)] - t[np.argmax(model)]) <= 2e-12
        assert np.sqrt(np.mean((side - model) ** 2)) < 0.01 * peak


@pytest.mark.parametrize("name", sorted(channel.CHANNELS))
def test_ac_loss(name):
    which = channel.CHANNELS[name]
    folder = ngspice(f"ac_{name}", bench(which, [
        "ac lin 400 100meg 40g",
        "let lossp = -db(2 * v(outp))",
        "let lossn = -db(2 * v(outn))",
        "wrdata ac.txt lossp lossn"]), which)
    table = spice.read_table(folder / "ac.txt")
    f = np.real(table["frequency"])
    at_nyquist = np.argmin(np.abs(f - 8e9))
    assert f[at_nyquist] == pytest.approx(8e9)

    model = channel.loss_db(which, f)
    band = (f >= 1e9) & (f <= 16e9)
    for loss in (table["lossp"], table["lossn"]):
        assert loss[at_nyquist] == pytest.approx(channel.TARGET_LOSS_DB[name], abs=0.5)
        assert np.max(np.abs(loss[band] - model[band])) < 0.5


def test_committed_ladders_are_current():
    for which in channel.CHANNELS.values():
        text = channel.netlist(which)
        assert text == channel.netlist(which)
        assert (spice.ROOT / "channels" / f"{which.subcircuit}.sp").read_text() == text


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
