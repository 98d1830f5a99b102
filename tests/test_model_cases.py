import math

import numpy as np
import pytest

from model import cases, loop
from model.ideal import ideal
from model.link import CLOCK_JITTER, Link
from outdrift.lanedeck import DQ_FINE, UI

PARAMS = "tests/cases/params_case.svh"


def centred():
    figures = ideal()
    return figures, cases.centre_codes(Link(figures, 1), tap=0)


def test_transitionless_traffic_holds_every_code():
    figures, codes = centred()
    slice_ = cases.Slice(figures, codes, 100, 1, loop.read_params(PARAMS))
    slice_.stream = np.zeros(4096, dtype=np.uint8)
    before = vars(slice_.codes).copy()
    slice_.run(lambda time: (27.0, 1.8), 300)
    assert vars(slice_.codes) == before
    assert (slice_.tracker.integ, slice_.tracker.phase) == (0, 0)


def test_tracking_follows_a_slower_line():
    """10% slower lines at 1.71 V: only the strobe's codes above the DQ line's fixed code D are
    unmatched, so 1.1 * (c - D) = (c0 - D) sets the new data code c."""
    figures, codes = centred()
    slice_ = cases.Slice(figures, codes, 100, 1, loop.read_params(PARAMS))
    slice_.run(lambda time: (27.0, 1.71), 3000)
    assert slice_.errors == 0
    assert slice_.codes.fine_d == pytest.approx(DQ_FINE + (codes.fine_d - DQ_FINE) / 1.1, abs=1.5)


def test_bathtub_of_the_lossless_link():
    """Half a UI each side less Q^-1(2e-12) sigma, the rate being half the tail of one side."""
    figures, codes = centred()
    offsets, rate, sigma = cases.bathtub(figures, codes, points=801)
    assert sigma == pytest.approx(CLOCK_JITTER, rel=0.01)
    expected = UI / 2 - 6.93 * sigma
    assert cases.margin_at(offsets, rate) == pytest.approx(expected, abs=3e-12)


def test_margin_picks_the_nearer_side():
    offsets = np.linspace(-1, 1, 201)
    for left, right in ((-0.3, 0.5), (-0.5, 0.3)):
        rate = np.where((offsets > left) & (offsets < right), 1e-20, 1.0)
        assert cases.margin_at(offsets, rate) == pytest.approx(min(-left, right), abs=0.011)


def test_idle_burst_of_the_ideal_link_is_clean():
    figures, codes = centred()
    errors, _ = cases.idle_case(figures, codes, 100, 1, loop.read_params(PARAMS))
    assert errors == 0


def test_supply_ends_of_the_step():
    assert cases.supplies("ss_cold") == (1.71, 1.80)
    assert cases.supplies("ff_hot") == (1.80, 1.89)
    assert cases.supplies("tt") == (1.71, 1.89)


def test_q_function():
    assert cases.q_function(0.0) == pytest.approx(0.5)
    assert cases.q_function(7.034) == pytest.approx(1e-12, rel=0.01)
    assert math.isclose(cases.q_function(-1.0), 1 - cases.q_function(1.0))


def test_master_and_edge_slew_as_the_logic():
    """A master that reads early on every cycle: a settled vote steps it, and the next vote
    counts four cycles later, when the step has come back; the edge offset moves one unit a
    counted word towards half of master minus data."""
    figures, codes = centred()
    slice_ = cases.Slice(figures, codes, 100, 1, loop.read_params(PARAMS))
    slice_.codes.fine_d, slice_.codes.fine_m, slice_.codes.fine_e = 40, 140, 85
    slice_.link.master = lambda codes: (0, 1)
    slice_.apply(0, 5)
    assert (slice_.codes.fine_m, slice_.codes.fine_e) == (141, 86)
    slice_.apply(0, 5)
    assert slice_.codes.fine_m == 142
    slice_.link.master = lambda codes: (1, 0)
    slice_.apply(0, 5)
    assert slice_.codes.fine_m == 141
    slice_.apply(1, 0)
    assert (slice_.codes.fine_m, slice_.codes.fine_d, slice_.codes.fine_e) == (141, 41, 89)


def test_master_clamp_acts_without_transitions():
    figures, codes = centred()
    slice_ = cases.Slice(figures, codes, 100, 1, loop.read_params(PARAMS))
    slice_.codes.fine_d, slice_.codes.fine_m = 40, 200
    slice_.apply(0, 0)
    assert slice_.codes.fine_m == 196


def test_lag_and_dither_read_the_loop_state():
    """A trace whose sampling point sits at 2 ps, jumps 30 ps at the step and comes back, with
    the data code spread over 2 codes after word 1000: lag 28 ps from the settled 2 ps, the
    master 5 ps off its settled -10 ps, and a spread of 3 codes."""
    figures, codes = centred()
    slice_ = cases.Slice(figures, codes, 100, 1, loop.read_params(PARAMS))
    slice_.trace = [(word, 2e-12, -10e-12, 60 + ((word // 3) % 3 if word > 1000 else 0), 160)
                    for word in range(0, 1500, 3)]
    slice_.trace += [(1500, 30e-12, -5e-12, 61, 161), (1503, -26e-12, -15e-12, 60, 159)]
    slice_.trace += [(word, 2e-12, -10e-12, 60, 160) for word in range(1506, 2000, 3)]
    lag, master = cases.step_lag(slice_, 1497)
    assert lag == pytest.approx(28e-12) and master == pytest.approx(5e-12)
    assert cases.dither(slice_, 1000)[0] == 2
    assert cases.dither(slice_, 10)[:2] == (2, 2)
    slice_.trace = []
    with pytest.raises(RuntimeError):
        cases.step_lag(slice_, 1497)


def test_ber_jitter_parts_and_the_slower_pad_slope():
    """2 mV over 1 mV/ps is 2 ps, whichever edge is the slower; the sum is root sum of squares."""
    import dataclasses
    for rise, fall in ((1e9, -2e9), (2e9, -1e9)):
        figures = dataclasses.replace(ideal(), pad_slew_rise=rise, pad_slew_fall=fall,
                                      aperture=3e-12)
        parts = cases.ber_jitter(figures)
        assert parts["rj"] == pytest.approx(2e-12, rel=1e-9)
        assert parts["noise"] == pytest.approx(2e-12, rel=1e-9)
        assert parts["aperture"] == pytest.approx(3e-12, rel=1e-9)
        assert parts["sigma"] == pytest.approx(math.sqrt(4 + 4 + 9) * 1e-12, rel=1e-9)


def test_bathtub_uses_the_printed_sigma():
    import dataclasses
    figures = dataclasses.replace(ideal(), aperture=1.5e-12)
    codes = cases.centre_codes(Link(figures, 1), tap=0)
    _, _, sigma = cases.bathtub(figures, codes, points=41)
    assert sigma == cases.ber_jitter(figures)["sigma"]
    assert sigma == pytest.approx(math.hypot(CLOCK_JITTER, 1.5e-12), rel=0.01)


# Q(x) = 1e-12 at x = 7.0345
Q_AT_1E12 = 7.0345


def centred_rate(sigma, points=4001):
    """Crossings every 500 ps and a bit's moment in the middle of each UI, so the nearer crossing
    lies 250 ps away at offset 0."""
    crossings = np.arange(0, 40) * UI
    moments = crossings[5:-5] + UI / 2
    offsets = np.linspace(-UI / 2, UI / 2, points)
    return offsets, cases.error_rate(moments, crossings, offsets, sigma)


@pytest.mark.parametrize("sigma", [5e-12, 10e-12])
def test_margin_to_1e12_is_the_gap_less_seven_sigma(sigma):
    offsets, rate = centred_rate(sigma)
    margin = cases.margin_at(offsets, rate)
    assert margin == pytest.approx(UI / 2 - Q_AT_1E12 * sigma, abs=0.3e-12)


def test_error_rate_counts_both_crossings_of_a_bit():
    # at offset 0 both crossings lie 3 sigma away: rate 2 Q(3), not Q(3)
    sigma = UI / 2 / 3
    offsets, rate = centred_rate(sigma, points=5)
    assert rate[2] == pytest.approx(2 * cases.q_function(3.0), rel=1e-9)
    # moved 1 sigma late: Q(4) early and Q(2) late
    offsets = np.array([sigma])
    rate = cases.error_rate(np.arange(5, 35) * UI + UI / 2, np.arange(0, 40) * UI, offsets, sigma)
    assert rate[0] == pytest.approx(cases.q_function(4.0) + cases.q_function(2.0), rel=1e-9)


def test_doubled_sigma_shows_in_the_margin():
    narrow = cases.margin_at(*centred_rate(5e-12))
    wide = cases.margin_at(*centred_rate(10e-12))
    assert narrow - wide == pytest.approx(Q_AT_1E12 * 5e-12, abs=0.3e-12)

