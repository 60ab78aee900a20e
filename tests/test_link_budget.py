# ==============================================================================
# test_link_budget.py : jitter and noise budget, eye at a rate
# ==============================================================================

import math
import sys

import numpy as np
import pytest
from scipy.special import ndtri

from zardo import link, prbs
from zardo_sim import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import margin_scan  # noqa: E402
from test_link import LINE  # noqa: E402

UI = link.UI
A = 0.1
RATE = 1e-12


def budget(rj=0.0, noise=1e-3, duty=None, skew=None):
    terms = [("rj", rj, "s", True, "test"), ("noise", noise, "V", True, "test")]
    if duty is not None:
        terms.append(("duty_edge", duty, "s", False, "test"))
    if skew is not None:
        terms.append(("tap_skew", skew, "s", False, "test"))
    return link.Budget(tuple(terms))


def clean(bits, phases=8, one=A, zero=-A, slope=0.0):
    values = np.where(np.asarray(bits)[:, None] == 1, one, zero) * np.ones(phases)
    return values, np.full_like(values, slope)


# A driver with fast edges behind a lossless line, so every crossing is a clean edge
FAST = link.Driver(unit_current_a=250e-6, r_side_ohm=50.0, c_tx_f=50e-15, edge_s=8e-12, c_far_f=0.0)
SLOW = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def test_stated_budget_adds_random_terms_in_power():
    stated = link.stated_budget(0.4e-12, 0.7e-3)
    assert stated.rj_rms == pytest.approx(math.hypot(0.3e-12, 0.1e-12), rel=1e-12)
    assert stated.noise_rms == pytest.approx(math.hypot(0.7e-3, 1.0e-3), rel=1e-12)
    assert stated.duty_edge == pytest.approx(1.25e-12, rel=1e-12)
    assert stated.tap_skew == pytest.approx(0.4e-12, rel=1e-12)
    assert all(term.source for term in stated.terms)
    assert {term.name for term in stated.terms if not term.random} == {"duty_edge", "tap_skew"}


@pytest.mark.parametrize("terms", [
    (("noise", -1e-3, "V", True, "negative sigma"),),
    (("noise", 1e-3, "V", True, ""), ("rj", math.nan, "s", True, "")),
    (("noise", 1e-3, "V", True, ""), ("tap_skew", math.nan, "s", False, "NaN skew")),
    (("noise", 1e-3, "V", True, ""), ("duty_edge", -1e-12, "s", False, "")),
    (("noise", 1e-3, "V", True, ""), ("wander", 1e-12, "s", False, "unknown deterministic term")),
    (("noise", 1e-3, "V", True, ""), ("tap_skew", 1e-3, "V", False, "skew in volts")),
    (("noise", 1e-3, "V", True, ""), ("noise", 1e-3, "V", True, "twice")),
    (("noise", 1e-3, "mV", True, "unit"),),
    (("noise", "1e-3", "V", True, "text"),),
    (("rj", 1e-12, "s", True, "no noise"),),
    (("noise", 1e-3, "V", True),),
])
def test_garbled_budget_fails(terms):
    with pytest.raises(ValueError):
        link.Budget(terms)


def test_stated_budget_refuses_bad_lane_terms():
    for skew, noise in ((math.nan, 1e-3), (-0.1e-12, 1e-3), (0.4e-12, math.nan), (0.4e-12, -1e-3)):
        with pytest.raises(ValueError):
            link.stated_budget(skew, noise)


def test_margin_scan_budget_needs_the_lane_terms():
    found = margin_scan.lane_budget({"tap_skew_ps": 0.5, "noise_far_mv_long": 0.8}, "tt")
    assert found.tap_skew == pytest.approx(0.5e-12) and found.noise_rms == pytest.approx(math.hypot(0.8e-3, 1e-3))
    for missing in ({"tap_skew_ps": 0.5}, {"noise_far_mv_long": 0.8}):
        with pytest.raises(ValueError, match="lacks"):
            margin_scan.lane_budget(missing, "tt")


# ------------------------------------------------------------------------------
# Rate and height on known samples
# ------------------------------------------------------------------------------

def test_clean_eye_height_is_the_textbook_one():
    # Half the bits at each level: the rate at a slicer y near the top is
    # Q((A - y) / sigma) / 2, so the height is 2 (A - sigma Q^-1(2 RATE))
    bits = prbs.prbs7(127)
    values, slopes = clean(bits)
    for sigma in (1e-3, 2e-3):
        heights = link.rate_heights(values, slopes, bits, 0.0, sigma, RATE)
        assert heights == pytest.approx(2 * (A + sigma * ndtri(2 * RATE)), abs=1e-7)
    assert link.rate_heights(values, slopes, bits, 0.0, 1e-3, RATE)[0] == pytest.approx(0.18613, abs=1e-5)


def test_jitter_adds_to_noise_through_the_slope():
    bits = prbs.prbs7(127)
    values, slopes = clean(bits, slope=0.8e-3 / 1e-12)
    heights = link.rate_heights(values, slopes, bits, 1e-12, 0.6e-3, RATE)
    assert heights == pytest.approx(2 * (A + 1e-3 * ndtri(2 * RATE)), abs=1e-7)


def test_rate_at_the_middle_and_with_the_wrong_sign():
    bits = prbs.prbs7(127)
    values, slopes = clean(bits, one=2e-3, zero=-2e-3)
    rate = link.log10_rate(values, slopes, bits, 0.0, 1e-3)
    assert rate == pytest.approx(math.log10(0.5 * math.erfc(2 / math.sqrt(2))), abs=1e-9)
    swapped = link.log10_rate(values, slopes, 1 - bits, 0.0, 1e-3)
    assert np.all(swapped > math.log10(0.9))
    assert np.all(link.rate_heights(values, slopes, 1 - bits, 0.0, 1e-3, RATE) == 0)


def test_height_is_the_lowest_one_against_the_highest_zero():
    # One '1' lower and one '0' higher than the rest, in either order of the
    # bits: the height is set by those two
    bits = prbs.prbs7(127)
    for low_first in (True, False):
        values, slopes = clean(bits)
        ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
        one, zero = (ones[0], zeros[-1]) if low_first else (ones[-1], zeros[0])
        values[one] = 0.06
        values[zero] = -0.08
        heights = link.rate_heights(values, slopes, bits, 0.0, 1e-3, RATE)
        assert heights == pytest.approx(0.14 + 2e-3 * ndtri(bits.size * RATE), abs=2e-6)


def test_closed_and_garbled_samples():
    bits = prbs.prbs7(127)
    values, slopes = clean(bits, one=5e-3, zero=-5e-3)
    assert np.all(link.rate_heights(values, slopes, bits, 0.0, 1e-3, RATE) == 0)
    values, slopes = clean(bits)
    broken = values.copy()
    broken[3, 2] = math.nan
    for call in (lambda: link.log10_rate(broken, slopes, bits, 0.0, 1e-3),
                 lambda: link.log10_rate(values, slopes, bits, 0.0, 0.0),
                 lambda: link.log10_rate(values, slopes, bits, -1e-12, 1e-3),
                 lambda: link.log10_rate(values, slopes, bits, math.nan, 1e-3),
                 lambda: link.log10_rate(values[:-1], slopes, bits, 0.0, 1e-3),
                 lambda: link.log10_rate(values, slopes, bits[:-1], 0.0, 1e-3),
                 lambda: link.rate_heights(values, slopes, bits, 0.0, 1e-3, 0.0),
                 lambda: link.rate_heights(values, slopes, np.ones_like(bits), 0.0, 1e-3, RATE)):
        with pytest.raises(ValueError):
            call()


# ------------------------------------------------------------------------------
# Deterministic edges on the model
# ------------------------------------------------------------------------------

def test_duty_error_shrinks_the_width_by_its_displacement():
    # Every other crossing moves by d/2 either way, so the eye is d narrower.
    # Half the crossings then set each side, so the rate there is half of the
    # plain eye's: the plain eye is taken at twice the rate. A whole PRBS7
    # period puts every pattern on both clock phases.
    bits = prbs.prbs7(127)
    plain = link.eye_at_rate(FAST, LINE, (32, 0, 0), bits, budget(0.5e-12, 0.1e-3), 2 * RATE).width
    for duty in (1.25e-12, 2.5e-12):
        found = link.eye_at_rate(FAST, LINE, (32, 0, 0), bits, budget(0.5e-12, 0.1e-3, duty=duty))
        assert (plain - found.width) * UI == pytest.approx(duty, abs=0.02e-12)


def test_eye_at_rate_without_deterministic_terms():
    # A clean line: the height is the full swing less the noise's share
    bits = prbs.prbs7(127)
    found = link.eye_at_rate(FAST, LINE, (32, 0, 0), bits, budget(0.5e-12, 1e-3))
    swing = link.eye_openings(FAST, LINE, (32, 0, 0), bits)[1].max()
    assert swing == pytest.approx(2 * 32 * 250e-6 * 25.0, rel=0.01)
    assert found.height == pytest.approx(swing + 2e-3 * ndtri(2 * RATE), abs=1e-5)
    assert 0.5 < found.width < 1
    doubled = link.eye_at_rate(FAST, LINE, (32, 0, 0), bits, budget(0.5e-12, 2e-3))
    assert swing - doubled.height == pytest.approx(2 * (swing - found.height), abs=2e-5)


def test_frames_for_each_placement():
    bits = prbs.prbs7(127)
    for duty, skew, count in ((None, None, 1), (1e-12, None, 2), (None, 1e-12, 2), (1e-12, 1e-12, 4)):
        doubled, frames = link.displaced_frames(SLOW, "long", (34, 14, 0), bits, budget(duty=duty, skew=skew))
        assert doubled.size == 254 and len(frames) == count
    # With no side tap the skew moves nothing
    _, frames = link.displaced_frames(SLOW, "long", (34, 0, 0), bits, budget(skew=1e-12))
    assert len(frames) == 1
    plain_t, plain_v = link.eye_frame(SLOW, "long", (34, 14, 0), np.concatenate([bits, bits]))
    _, [(t, v)] = link.displaced_frames(SLOW, "long", (34, 14, 0), bits, budget())
    assert np.array_equal(t, plain_t) and v == pytest.approx(plain_v, abs=1e-12)
    with pytest.raises(ValueError):
        link.displaced_frames(SLOW, "long", (34, 14, 0), bits, budget(duty=UI / 2))


def test_skew_and_duty_take_the_worst_placement():
    bits = prbs.prbs7(254)
    stated = budget(0.3e-12, 1e-3, duty=1.25e-12, skew=2e-12)
    doubled, frames = link.displaced_frames(SLOW, "long", (34, 14, 0), bits, stated)
    rates = [link.log10_rate(*link.phase_samples(v, doubled, 0), doubled, stated.rj_rms, stated.noise_rms)
             for _, v in frames]
    assert not np.allclose(rates[0], rates[1])
    _, worst = link.bathtub(SLOW, "long", (34, 14, 0), bits, stated)
    assert worst == pytest.approx(np.max(rates, axis=0), abs=1e-9)

    plain = link.eye_at_rate(SLOW, "long", (34, 14, 0), bits, budget(0.3e-12, 1e-3))
    found = link.eye_at_rate(SLOW, "long", (34, 14, 0), bits, stated)
    assert found.height < plain.height and found.width < plain.width
    assert found.width * UI < plain.width * UI - 1.25e-12 + 0.1e-12


def test_worse_picks_the_lower_of_each_in_both_orders():
    taller = link.RateEye(0.12, 0.70, 1e-12)
    wider = link.RateEye(0.10, 0.80, 2e-12)
    for first, second in ((taller, wider), (wider, taller)):
        assert link.worse(first, second) == link.RateEye(0.10, 0.70, 2e-12)


def test_odd_period_reads_as_two():
    bits = prbs.prbs7(127)
    stated = budget(0.3e-12, 1e-3, duty=1.25e-12)
    once = link.eye_at_rate(SLOW, "short", (43, 5, 0), bits, stated)
    twice = link.eye_at_rate(SLOW, "short", (43, 5, 0), np.concatenate([bits, bits]), stated)
    turned = link.eye_at_rate(SLOW, "short", (43, 5, 0), np.roll(bits, 33), stated)
    assert once == pytest.approx(twice, abs=1e-12)
    assert once.height == pytest.approx(turned.height, abs=1e-9) and once.width == pytest.approx(turned.width)
