import numpy as np
import pytest

from outdrift import eye, lane, prbs, spice

UI = lane.UI


def test_crossings_both_ways():
    time = np.linspace(0, 4e-9, 401)
    volts = np.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0)
    rising = eye.crossings(time, volts, 0.9, rising=True)
    falling = eye.crossings(time, volts, 0.9, rising=False)
    assert rising == pytest.approx([1.005e-9], abs=1e-12)
    assert falling == pytest.approx([2.995e-9], abs=1e-12)
    assert eye.first_rise(time, volts, 0.9, 0.5e-9) == pytest.approx(1.005e-9, abs=1e-12)
    with pytest.raises(ValueError):
        eye.first_rise(time, volts, 0.9, 1.5e-9)


def test_phase_and_wrap():
    grid = 7e-9 + np.arange(20) * UI
    assert lane.phase(grid + 120e-12) == pytest.approx(120e-12, abs=1e-15)
    # edges scattered across the UI boundary average to the boundary, not to half a UI
    assert lane.wrap(lane.phase(np.concatenate((grid + 20e-12, grid - 20e-12)))) == pytest.approx(
        0.0, abs=1e-15)
    assert lane.wrap(300e-12) == pytest.approx(-200e-12)
    assert lane.wrap(-300e-12) == pytest.approx(200e-12)
    assert lane.wrap(100e-12) == pytest.approx(100e-12)


def test_shift_direction_and_range():
    step = 5e-12
    # clocks late by 50 ps need ten codes less
    assert lane.shift(128, 50e-12, step) == 118
    assert lane.shift(128, -50e-12, step) == 138
    # out of range moves one UI (100 codes) the other way
    assert lane.shift(20, 150e-12, step) == 20 - 30 + 100
    assert lane.shift(240, -150e-12, step) == 240 + 30 - 100


def test_burst_format():
    data = prbs.prbs7(16)
    dq, dqs = lane.burst(data)
    assert len(dq) == len(dqs) == lane.IDLE_BYTES + 2 + 2 + lane.TAIL_BYTES
    preamble = lane.IDLE_BYTES
    assert dq[preamble] == [0] * 8
    assert dqs[preamble] == [1, 0] * 4
    assert dq[preamble + 1] == list(data[:8])
    assert dqs[preamble + 3] == [1, 0] * 4
    assert dq[preamble + 3] == [0] * 8
    assert all(byte == [0] * 8 for byte in dqs[:preamble] + dqs[preamble + 4:])


def test_pwl_switches_at_byte_edges():
    wave = lane.pwl([0, 1, 1, 0], 1e-9, 4e-9, "1.8")
    numbers = wave[4:-1].split()
    times = [float(value) for value in numbers[0::2]]
    assert times == pytest.approx([0, 5e-9, 5e-9 + lane.EDGE, 13e-9, 13e-9 + lane.EDGE])
    assert numbers[1::2] == ["0", "0", "1.8", "1.8", "0"]


def test_instance_needs_every_port():
    netlist = ".subckt blk a b\n+ c vdd\n.ends\n"
    assert spice.ports(netlist, "blk") == ["a", "b", "c", "vdd"]
    line = spice.instance("1", "blk", netlist, {"a": "n1", "b": "n2", "c": "n3", "vdd": "v"})
    assert line.split() == ["X1", "n1", "n2", "n3", "v", "blk"]
    with pytest.raises(spice.SimulationError):
        spice.instance("1", "blk", netlist, {"a": "n1"})
    with pytest.raises(spice.SimulationError):
        spice.ports(netlist, "other")


def test_isolated_delay_rise_and_fall():
    time = np.arange(0, 30e-9, 2e-12)
    edges = [6e-9, 12e-9, 18e-9, 24e-9]

    def wave(rise_delay, fall_delay):
        volts = np.zeros_like(time)
        for index, edge in enumerate(edges):
            delay = rise_delay if index % 2 == 0 else fall_delay
            level = 1.8 if index % 2 == 0 else 0.0
            volts[time >= edge + delay] = level
        return volts
    source = wave(0, 0)
    # unequal rise and fall delays average; either order gives the same mean
    assert lane.isolated_delay(time, source, wave(2.0e-9, 3.0e-9), 0.9) == pytest.approx(
        2.5e-9, abs=3e-12)
    assert lane.isolated_delay(time, source, wave(3.0e-9, 2.0e-9), 0.9) == pytest.approx(
        2.5e-9, abs=3e-12)
    assert lane.isolated_delay(time, source, wave(0.4e-9, 0.4e-9), 0.9) == pytest.approx(
        0.4e-9, abs=3e-12)
    with pytest.raises(spice.SimulationError):
        lane.isolated_delay(time, source, wave(7e-9, 7e-9), 0.9)
    with pytest.raises(spice.SimulationError):
        lane.isolated_delay(time, source, np.zeros_like(time), 0.9)
