import numpy as np
import pytest

from outdrift import sdldq

VDD = 1.8
TIME = np.arange(0, 15e-9, 1e-12)
DELAY = 4.2e-9


def square(edges, ramp=30e-12):
    """A wave from low, stepping up or down by VDD at each (time, +1 or -1) with linear ramps."""
    volts = np.zeros_like(TIME)
    for moment, sign in edges:
        volts += sign * VDD * np.clip((TIME - moment) / ramp + 0.5, 0.0, 1.0)
    return volts


def clock(shift_rise=0.0, shift_fall=0.0, drop=None, periods=14):
    edges = []
    for k in range(periods):
        if k == drop:
            continue
        edges += [(0.55e-9 + k * 1e-9 + shift_rise, 1), (1.05e-9 + k * 1e-9 + shift_fall, -1)]
    return square(edges)


def waves(rise=1.5e-12, fall=-0.7e-12, drop=None):
    return {"in_dq": clock(), "in_dqs": clock(),
            "out": clock(DELAY + rise, DELAY + fall, drop), "outd": clock(DELAY, DELAY)}


def test_difference_known_answer_each_edge():
    found = sdldq.difference(TIME, waves(), VDD / 2)
    assert found["rise"] == pytest.approx(1.5e-12, abs=0.05e-12)
    assert found["fall"] == pytest.approx(-0.7e-12, abs=0.05e-12)
    assert found["dq_rise"] == pytest.approx(DELAY + 1.5e-12, abs=0.05e-12)


def test_difference_both_orders():
    swapped = waves(3e-12, 1e-12)
    swapped["out"], swapped["outd"] = swapped["outd"], swapped["out"]
    found = sdldq.difference(TIME, swapped, VDD / 2)
    assert found["rise"] == pytest.approx(-3e-12, abs=0.05e-12)
    assert found["fall"] == pytest.approx(-1e-12, abs=0.05e-12)


def test_difference_input_offset_is_taken_out():
    shifted = waves(0.0, 0.0)
    shifted["in_dq"] = clock(2e-12, 2e-12)
    shifted["out"] = clock(DELAY + 2e-12, DELAY + 2e-12)
    found = sdldq.difference(TIME, shifted, VDD / 2)
    assert found["rise"] == pytest.approx(0.0, abs=0.05e-12)
    assert found["fall"] == pytest.approx(0.0, abs=0.05e-12)


def test_lost_edge_or_missing_wave_fails():
    with pytest.raises(ValueError):
        sdldq.difference(TIME, waves(drop=6), VDD / 2)
    late = waves()
    late["out"] = clock(DELAY + 600e-12, DELAY + 600e-12)
    with pytest.raises(ValueError):
        sdldq.difference(TIME, late, VDD / 2)
    missing = waves()
    del missing["outd"]
    with pytest.raises(KeyError):
        sdldq.difference(TIME, missing, VDD / 2)


def test_measure_needs_every_table(tmp_path):
    with pytest.raises(OSError):
        sdldq.measure(tmp_path, VDD)
    header = "time v(in_dq) v(in_dqs) v(out) v(outd) vsdl#branch\n"
    for tap in sdldq.TAPS:
        for code in sdldq.CODES:
            sdldq.table(tmp_path, tap, code).write_text(header + "0 0 0 0 0 0\n1e-9 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        sdldq.measure(tmp_path, VDD)


def test_power_of_a_known_current():
    current = np.full_like(TIME, -2e-3)
    assert sdldq.power(TIME, current, VDD) == pytest.approx(3.6e-3)
    with pytest.raises(ValueError):
        sdldq.power(TIME, current, VDD, (10e-9, 20e-9))
