# ==============================================================================
# test_margin_scan.py : eye against phase, known answers
# ==============================================================================

import math
import sys

import numpy as np
import pytest
from scipy.special import log_ndtr

from zardo import link, measure, prbs
from zardo_sim import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import margin_scan  # noqa: E402
from test_measure import UI, nrz  # noqa: E402

UI_MODEL = link.UI
A = 0.1
STATED = link.stated_budget(0.0, 0.0)
NOISE_ONLY = link.Budget((("noise", 1e-3, "V", True, "test"),))


# ------------------------------------------------------------------------------
# Opening at each phase
# ------------------------------------------------------------------------------

def test_openings_of_linear_edges():
    # Point opening 2A min(1, 2d / rise) at a distance d (UI) from the nearest boundary
    bits = prbs.prbs7(127)
    rise = 0.5
    t, v = nrz(A * (2.0 * np.concatenate(([0], bits, [0])) - 1), rise)
    phases = np.arange(40) / 40 * UI
    found = measure.eye_openings(t, v, UI, UI, bits, phases)
    distance = np.minimum(phases / UI, 1 - phases / UI)
    assert found == pytest.approx(2 * A * np.minimum(1, 2 * distance / rise), abs=1e-9)
    assert found[4] == pytest.approx(0.08, abs=1e-9)
    assert found.max() == pytest.approx(0.2, abs=1e-9)


def test_openings_with_wrong_bits_are_closed():
    bits = prbs.prbs7(127)
    t, v = nrz(A * (2.0 * np.concatenate(([0], bits, [0])) - 1), 0.5)
    phases = np.arange(40) / 40 * UI
    inverted = measure.eye_openings(t, v, UI, UI, 1 - bits, phases)
    late = measure.eye_openings(t, v, UI, UI, np.roll(bits, 1), phases)
    assert inverted[20] == pytest.approx(-0.2, abs=1e-9)
    assert np.all(late < 0)


def test_open_edges_known_answer_and_wrap():
    # The opening reaches A at rise / 4 from each boundary. Turned by half a
    # UI, the eye straddles the boundary.
    bits = prbs.prbs7(127)
    phases = np.arange(40) / 40 * UI
    t, v = nrz(A * (2.0 * np.concatenate(([0], bits, [0])) - 1), 0.5)
    found = measure.eye_openings(t, v, UI, UI, bits, phases)
    assert measure.open_edges(phases, found, A, UI) == pytest.approx((0.125 * UI, 0.875 * UI), abs=1e-18)
    turned = np.roll(found, 20)
    assert measure.open_edges(phases, turned, A, UI) == pytest.approx((0.625 * UI, 1.375 * UI), abs=1e-18)
    early = phases - 0.5 * UI
    assert measure.open_edges(early, found, A, UI) == pytest.approx((-0.375 * UI, 0.375 * UI), abs=1e-18)


def test_open_edges_interpolates_between_samples():
    phases = np.arange(8) / 8
    values = np.array([-1.0, 0.0, 1.0, 2.0, 1.0, 0.0, -1.0, -2.0])
    assert measure.open_edges(phases, values, 0.5, 1.0) == pytest.approx((0.1875, 0.5625))


def test_model_openings_match_its_eye_and_bathtub():
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    bits = prbs.prbs7(254)
    phase, opening = link.eye_openings(driver, "long", (34, 14, 0), bits)
    rate_phase, rates = link.bathtub(driver, "long", (34, 14, 0), bits, NOISE_ONLY)
    assert np.array_equal(phase, rate_phase)
    assert opening.max() == pytest.approx(link.eye_height(driver, "long", (34, 14, 0), bits, 0.0), rel=1e-9)

    # With 1 mV of noise alone, the bit nearest the threshold lies within half
    # the opening of it, and errs once in 254 bits at least Q(opening / 2 mV)
    # of the time. A closed phase has a bit wrong more often than not.
    opened = opening > 0
    floor = (log_ndtr(-opening[opened] / 2e-3) - math.log(254)) / math.log(10)
    assert np.all(rates[opened] >= floor - 1e-9)
    assert np.all(rates[~opened] > math.log10(0.5 / 254))
    assert opened.sum() > 10 and (~opened).sum() > 0


def test_moved_frame_reads_each_phase_against_its_own_bit():
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    bits = prbs.prbs7(254)
    phase, rates = link.bathtub(driver, "long", (34, 14, 0), bits, STATED)
    same_phase, same = link.bathtub(driver, "long", (34, 14, 0), bits, STATED, first_ui=0.0)
    assert np.array_equal(phase, same_phase) and np.array_equal(rates, same)

    # Half a UI earlier: the second half of the moved frame is the first half
    # of the plain one, and the first half is the previous UI's end read
    # against the next bit, which is not the plain frame's end
    early_phase, early = link.bathtub(driver, "long", (34, 14, 0), bits, STATED, first_ui=-0.5)
    assert early_phase == pytest.approx(phase - 0.5 * UI_MODEL, abs=1e-18)
    assert early[20:] == pytest.approx(rates[:20], abs=1e-9)
    assert not np.allclose(early[:20], rates[20:])
    open_phase, opening = link.eye_openings(driver, "long", (34, 14, 0), bits, -0.5)
    _, plain = link.eye_openings(driver, "long", (34, 14, 0), bits)
    assert np.array_equal(open_phase, early_phase)
    assert opening[20:] == pytest.approx(plain[:20], abs=1e-12)
    for first in (-1.0, 1.0, 0.01, math.nan):
        with pytest.raises(ValueError):
            link.bathtub(driver, "long", (34, 14, 0), bits, STATED, first_ui=first)


def test_model_bathtub_is_the_same_for_a_turn_of_the_bits():
    # The lane's bits are two PRBS7 periods from wherever the aligner found them
    driver = link.Driver(unit_current_a=250e-6, r_side_ohm=48.5, c_tx_f=200e-15, edge_s=7e-12)
    bits = prbs.prbs7(254)
    _, rates = link.bathtub(driver, "long", (34, 14, 0), bits, STATED, first_ui=-0.1)
    _, turned = link.bathtub(driver, "long", (34, 14, 0), np.roll(bits, 94), STATED, first_ui=-0.1)
    assert turned == pytest.approx(rates, abs=1e-9)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_bad_inputs_raise():
    bits = prbs.prbs7(127)
    t, v = nrz(A * (2.0 * np.concatenate(([0], bits, [0])) - 1), 0.5)
    phases = np.arange(40) / 40 * UI
    garbled = v.copy()
    garbled[100] = np.nan
    for call in (lambda: measure.eye_openings(t, garbled, UI, UI, bits, phases),
                 lambda: measure.eye_openings(t, v, UI, UI, np.ones(127), phases),
                 lambda: measure.eye_openings(t, v, UI, UI, bits[:0], phases),
                 lambda: measure.eye_openings(t, v, UI, UI, bits, phases / UI * 2),
                 lambda: measure.eye_openings(t, v, UI, UI, bits, []),
                 lambda: measure.eye_openings(t, v, UI, 3 * UI, bits, phases),
                 lambda: measure.open_edges(phases, np.ones(40), 0.0, UI),
                 lambda: measure.open_edges(phases, -np.ones(40), 0.0, UI),
                 lambda: measure.open_edges(phases[::2], np.ones(40), 0.0, UI),
                 lambda: measure.open_edges(phases ** 2, np.arange(40.0), 0.0, UI)):
        with pytest.raises(ValueError):
            call()


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no lane run"):
        margin_scan.lane_folder(tmp_path, "tt_0v700_25c")
    folder = tmp_path / "spec" / "lane" / "tt_0v700_25c"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("term_code = 31\n")
    with pytest.raises(ValueError, match="eye_mv_long"):
        margin_scan.lane_figures(folder)
