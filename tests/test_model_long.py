"""The model's cases outside CI (model.long): supply points, the worst case, ramp and step ends."""

import math

import pytest

from model import cases, long, loop
from model.ideal import ideal
from model.link import Link

PARAMS = "tests/cases/params_case.svh"


def test_step_supplies_at_each_corner_supply():
    assert long.step_supplies(1.8) == [1.71, 1.89]
    assert long.step_supplies(1.71) == [1.80, 1.89]
    assert long.step_supplies(1.89) == [1.71, 1.80]
    with pytest.raises(ValueError):
        long.step_supplies(1.75)


def test_step_is_ten_percent_inside_the_range():
    low, high = long.STEP_ENDS
    assert (high - low) / 1.80 == pytest.approx(0.10, abs=1e-9)
    assert low == pytest.approx(0.95 * 1.80) and high == pytest.approx(1.05 * 1.80)
    assert long.RAMP_FAST * 10 == pytest.approx(cases.RAMP)


def printed(margins, errors=(0, 0, 0, 0)):
    out = {}
    for name, margin, count in zip(long.CASES, margins, errors):
        out[f"{name}_margin_ui"] = margin
        out[f"{name}_errors"] = count
    return out


@pytest.mark.parametrize("margins,where", [((0.30, 0.21, 0.35, 0.40), "ramp_down_fast"),
                                           ((0.40, 0.35, 0.30, 0.21), "step10_down"),
                                           ((0.21, 0.40, 0.35, 0.30), "ramp_up_fast")])
def test_worst_case_in_any_order(margins, where):
    found = long.worst(printed(margins, (0, 2, 0, 3)))
    assert found["drift_margin_fast_ui"] == pytest.approx(0.21)
    assert found["drift_margin_fast_case"] == where
    assert found["drift_errors_fast"] == 5


def test_missing_or_garbled_case_fails():
    whole = printed((0.3, 0.3, 0.3, 0.3))
    del whole["step10_up_margin_ui"]
    with pytest.raises(ValueError, match="step10_up"):
        long.worst(whole)
    whole = printed((0.3, math.nan, 0.3, 0.3))
    with pytest.raises(ValueError, match="ramp_down_fast"):
        long.worst(whole)
    whole = printed((0.3, 0.3, 0.3, 0.3))
    whole["ramp_up_fast_errors"] = "many"
    with pytest.raises(ValueError, match="ramp_up_fast"):
        long.worst(whole)


def test_ramp_length_follows_its_time():
    figures = ideal()
    codes = cases.centre_codes(Link(figures, 1), tap=0)
    slice_ = cases.ramp_case(figures, codes, 100, 1, loop.read_params(PARAMS), True,
                             ramp=300 * cases.WORD)
    assert slice_.words == 300
    # the environment is set at each chunk's first word, the last chunk's being word 297
    low, high = cases.TEMP_RANGE
    assert slice_.link.temp_c == pytest.approx(low + (high - low) * 297 / 300)


@pytest.mark.parametrize("up", [True, False])
def test_step_between_given_ends(up):
    figures = ideal()
    codes = cases.centre_codes(Link(figures, 1), tap=0)
    slice_ = cases.step_case(figures, codes, 100, 1, loop.read_params(PARAMS), up,
                             ends=(1.71, 1.89))
    assert slice_.link.vdd == pytest.approx(1.89 if up else 1.71)
    assert slice_.words == cases.SETTLE_WORDS + cases.AFTER_STEP_WORDS
