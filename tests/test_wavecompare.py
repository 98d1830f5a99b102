import numpy as np
import pytest

from outdrift import wavecompare

UI = 500e-12


def clock(time, start, shift_rise=0.0, shift_fall=0.0, pulses=6):
    volts = np.zeros_like(time)
    for pulse in range(pulses):
        rise = start + 2 * pulse * UI
        volts += (np.clip((time - rise - shift_rise) / 40e-12, 0, 1)
                  - np.clip((time - rise - UI - shift_fall) / 40e-12, 0, 1))
    return 1.8 * volts


def test_crossing_shift_known_answer_either_edge():
    grid_a = np.arange(0.0, 10e-9, 1e-12)
    grid_b = np.arange(0.0, 10e-9, 0.7e-12)
    before = clock(grid_a, 1e-9)
    for rise, fall in ((0.3e-12, -0.1e-12), (0.05e-12, 0.3e-12)):
        shift, count = wavecompare.crossing_shift(grid_a, before, grid_b,
                                                  clock(grid_b, 1e-9, rise, fall), 0.9)
        assert shift == pytest.approx(0.3e-12, abs=0.02e-12)
        assert count == 12


def test_crossing_shift_lost_or_inverted_edges_fail():
    time = np.arange(0.0, 10e-9, 1e-12)
    before = clock(time, 1e-9)
    with pytest.raises(ValueError):
        wavecompare.crossing_shift(time, before, time, clock(time, 1e-9, pulses=5), 0.9)
    with pytest.raises(ValueError):
        wavecompare.crossing_shift(time, before, time, 1.8 - before, 0.9)


def test_compare_tables(tmp_path):
    time = np.arange(0.0, 10e-9, 1e-12)

    def table(name, shift):
        path = tmp_path / name
        rows = np.column_stack([time, clock(time, 1e-9, shift), clock(time, 2e-9),
                                0.3 + 0.1 * clock(time, 1e-9) / 1.8, np.zeros_like(time)])
        np.savetxt(path, rows, header="time v(a) v(b) v(pad) vip#branch", comments="")
        return path

    figures = wavecompare.compare(table("one.txt", 0.0), table("two.txt", 0.5e-12),
                                  {"v(pad)": 0.35}, 0.9)
    assert figures["v(a)"][0] == pytest.approx(0.5e-12, abs=0.02e-12)
    assert figures["v(b)"][0] == pytest.approx(0.0, abs=1e-15)
    assert "vip#branch" not in figures
    # the pad at the logic threshold never crosses: that fails, it is not a zero
    with pytest.raises(ValueError):
        wavecompare.compare(table("one.txt", 0.0), table("two.txt", 0.5e-12), {}, 0.9)
