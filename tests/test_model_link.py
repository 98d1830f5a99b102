import numpy as np
import pytest

from model import cases
from model.ideal import LINE_STEP, ideal
from model.link import CLOCK_JITTER, Link, levels
from outdrift import prbs
from outdrift.lanedeck import UI, Codes


def link(seed=1, **changes):
    figures = ideal()
    for name, value in changes.items():
        setattr(figures, name, value)
    return Link(figures, seed)


def test_lossless_channel_has_a_whole_ui_eye():
    rx, sampler = link().eyes(prbs.prbs7(254))
    assert rx == pytest.approx(1.0, abs=1e-6)
    assert sampler == pytest.approx(1.0, abs=1e-6)


def test_data_dependent_delay_closes_the_samplers_eye():
    slow_after_long_runs = link(path_rise=[1e-9, 1e-9, 1e-9, 1.05e-9])
    rx, sampler = slow_after_long_runs.eyes(prbs.prbs7(254))
    assert rx == pytest.approx(1.0, abs=1e-6)
    assert sampler == pytest.approx(0.9, abs=1e-6)


def test_lossless_open_eye_is_one_ui_less_the_jitter():
    """Error-free sampling phases over a PRBS burst: one UI less about twice the jitter's reach
    at this bit count (each side within 2 to 7 sigma of the clock jitter)."""
    model = link()
    bits = prbs.prbs7(127 * 8)
    codes = Codes(0, 100, 0, 150, 200)
    offset = cases.bit_offset(model, codes, bits)
    clean = []
    for skew in np.arange(-UI, UI, 2e-12):
        model.skew = skew
        d, _ = model.sample(bits, codes)
        shifted = d[40:-40]
        expected = bits[40 + offset:len(bits) - 40 + offset]
        if len(expected) == len(shifted):
            clean.append(np.array_equal(shifted, expected))
    open_width = np.count_nonzero(clean) * 2e-12
    assert UI - 14 * CLOCK_JITTER < open_width < UI - 4 * CLOCK_JITTER


def test_code_moves_the_sampling_point_later():
    model = link()
    model.jitter = False
    bits = prbs.prbs7(254)
    model.sample(bits, Codes(0, 100, 0, 150, 200))
    early = model.last["moments"]["d"].copy()
    model.sample(bits, Codes(0, 110, 0, 150, 200))
    assert np.allclose(model.last["moments"]["d"] - early, 10 * LINE_STEP)


def test_master_readings_against_one_ui():
    model = link()
    model.jitter = False
    per_ui = round(UI / LINE_STEP)
    assert model.master(Codes(0, 0, 0, 50, per_ui - 5)) == (0, 1)    # early: both vote up
    assert model.master(Codes(0, 0, 0, 50, per_ui + 5)) == (1, 0)    # late: both vote down


def test_supply_drift_slows_the_line():
    model = link()
    step = model.step()
    model.environment(27.0, 1.71)
    assert model.step() == pytest.approx(1.1 * step)
    model.environment(27.0, 1.755)
    assert model.step() == pytest.approx(1.05 * step)


def test_levels_read_the_bit_after_the_last_crossing():
    bits = np.array([0, 1, 1, 0, 1], dtype=np.int8)
    crossings = np.array([np.nan, 1.0, np.nan, 3.0, 4.0])
    read = levels(bits, crossings, np.array([0.5, 1.5, 2.5, 3.5, 4.5]))
    assert list(read) == [0, 1, 1, 0, 1]


def test_centre_codes_sit_in_the_eye():
    model = link()
    codes = cases.centre_codes(model, tap=0)
    model.jitter = False
    model.sample(prbs.prbs7(254), codes)
    assert np.nanmin(model.margins()[40:]) > 0.45 * UI
    assert codes.fine_m - codes.fine_d == round(UI / LINE_STEP)


def test_lost_edges_close_the_eye_and_count_errors():
    """Rising edges after a single zero never cross: each 1 after 0 1 0 is read as 0, and the
    decisions around those edges have no margin."""
    model = link(path_lost_rise=[1.0, 0.0, 0.0, 0.0])
    model.jitter = False
    bits = prbs.prbs7(254)
    codes = cases.centre_codes(link(), tap=0)
    offset = cases.bit_offset(model, codes, bits)
    d, _ = model.sample(bits, codes)
    index = np.nonzero(model.last["lost"])[0]
    assert len(index) > 5
    assert all(d[k - offset] == 0 and bits[k] == 1 for k in index if k - offset >= 0)
    margins = model.margins()
    assert np.nanmin(margins) == 0.0
    assert np.nanmin(margins[margins > 0]) > 0.3 * UI
    _, sampler = model.eyes(bits)
    assert sampler == 0.0
    offsets, rate, _ = cases.bathtub(model.figures, codes)
    assert cases.margin_at(offsets, rate) == 0.0


def test_lost_share_out_of_range_fails():
    from model import figures
    broken = link().figures
    broken.path_lost_fall = [0.0, 1.5, 0.0, 0.0]
    with pytest.raises(figures.FigureError, match="share"):
        figures.check(broken)


def test_vddq_moves_the_pad_crossings_of_both_lanes():
    """A low-supply point whose DQ pad crosses 20 ps later on rising edges and DQS 12 ps later
    on both: halfway down the step, half of each; the receiver's shift adds to both."""
    figures = ideal()
    point = figures.drift[1]
    point.pad_shift_rise, point.dqs_shift_rise, point.dqs_shift_fall = 20e-12, 12e-12, 12e-12
    point.rx_shift_fall = -6e-12
    model = Link(figures, 1)
    bits = prbs.prbs7(254)
    before, _ = model.dq_crossings(bits)
    strobe, rising = model.strobe_crossings(16, 0.0)
    strobe = strobe.copy()
    model.environment(27.0, 1.755)
    after, _ = model.dq_crossings(bits)
    moved = after - before
    up = np.concatenate(([0], bits[1:])) == 1
    assert np.allclose(moved[up & ~np.isnan(moved)], 10e-12)
    assert np.allclose(moved[~up & ~np.isnan(moved)], -3e-12)
    strobe_moved = model.strobe_crossings(16, 0.0)[0] - strobe
    assert np.allclose(strobe_moved[rising], 6e-12) and np.allclose(strobe_moved[~rising], 3e-12)
    assert model.pad_shift == pytest.approx(5e-12)
    model.environment(27.0, 1.8)
    assert np.allclose(model.dq_crossings(bits)[0][up & ~np.isnan(moved)],
                       before[up & ~np.isnan(moved)])


class ShiftedLink:
    """A link whose data sample k reads bit k + shift, with no error."""

    def __init__(self, shift):
        self.shift, self.jitter = shift, True

    def sample(self, bits, codes):
        bits = np.asarray(bits)
        d = np.roll(bits, -self.shift)
        return d, d


@pytest.mark.parametrize("shift", [-1, -3, 0, 2, 13])
def test_bit_offset_reads_either_sign(shift):
    bits = prbs.prbs7(400)
    assert cases.bit_offset(ShiftedLink(shift), Codes(0, 14, 0, 37, 60), bits) == shift


def test_bit_offset_of_a_closed_eye_fails():
    class Noise(ShiftedLink):
        def sample(self, bits, codes):
            d = np.random.default_rng(3).integers(0, 2, len(bits))
            return d, d
    with pytest.raises(RuntimeError, match="no bit offset"):
        cases.bit_offset(Noise(0), Codes(0, 14, 0, 37, 60), prbs.prbs7(400))
