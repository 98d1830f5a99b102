"""Known answers for the every-tap sweep's figures (outdrift.sweeptap), on synthetic waveforms."""

import re

import numpy as np
import pytest

from outdrift import sweeptap

VDD = 1.8
RAMP = 5e-12  # half an edge; the crossing is at the edge's centre
WARM = 3
CODES = sweeptap.CODES


class Line:
    """One section at one tap: a base delay, a fine step per code on each edge, a fall offset."""

    def __init__(self, base, step_r=5e-12, step_f=6e-12, skew=2e-12):
        self.base, self.skew = base, skew
        self.steps = {"rise": np.full(CODES - 1, step_r), "fall": np.full(CODES - 1, step_f)}

    def delay(self, edge, code):
        offset = 0 if edge == "rise" else self.skew
        return self.base + offset + np.sum(self.steps[edge][:code])


def wave(edges, time):
    points_t, points_v = [0.0], [0.0]
    level = 0.0
    for edge in edges:
        points_t += [edge - RAMP, edge + RAMP]
        points_v += [level, VDD - level]
        level = VDD - level
    return np.interp(time, points_t, points_v)


def write_tap(folder, tap, data, edge, drop=None, selects=None):
    """The waves table of one tap's run: WARM pulses at code 0, then codes 0 to 255."""
    folder.mkdir(parents=True, exist_ok=True)
    starts = 1e-9 + np.arange(WARM + CODES) * 1e-9
    codes = [max(k - WARM, 0) for k in range(WARM + CODES)]
    outputs = {}
    for name, line in (("outd", data), ("oute", edge)):
        edges = []
        for index, (start, code) in enumerate(zip(starts, codes)):
            if drop == (name, index):
                continue
            edges += [start + line.delay("rise", code), start + 0.5e-9 + line.delay("fall", code)]
        outputs[name] = edges
    inputs = [t for start in starts for t in (start, start + 0.5e-9)]
    every = np.concatenate([inputs] + [outputs[name] for name in outputs])
    stop = max(every) + 2e-9
    time = np.unique(np.round(np.concatenate([np.arange(0, stop, 50e-12), every - RAMP,
                                              every + RAMP]), 15))
    bits = [(tap >> bit) & 1 for bit in range(3)]
    columns = [time, np.full(len(time), VDD), wave(inputs, time), wave(outputs["outd"], time),
               wave(outputs["oute"], time)]
    for bit in range(3):
        if selects is not None and selects[bit] is not None:
            columns.append(selects[bit](time))
        else:
            columns.append(np.full(len(time), VDD * bits[bit]))
    np.savetxt(folder / sweeptap.WAVES_FILE, np.column_stack(columns), fmt="%.15e",
               header="time v(vdd) v(in) v(outd) v(oute) v(s0) v(s1) v(s2)", comments="")
    return folder


def tap_lines(tap, coarse=160e-12):
    base = 1e-9 + tap * coarse
    return Line(base), Line(base + 1e-12)


def read(tmp_path, tap, data=None, edge=None, **kwargs):
    default = tap_lines(tap)
    folder = write_tap(tmp_path / f"tap{tap}", tap, data or default[0], edge or default[1], **kwargs)
    return sweeptap.tap_delays(folder)


def test_one_tap_known_steps(tmp_path):
    data, edge = tap_lines(5)
    data.steps["fall"][99] = 12e-12     # the step into code 100, falling edge
    result = read(tmp_path, 5, data, edge)
    assert result["tap"] == 5
    found = sweeptap.tap_figures(result)
    assert found["tap5_step_max_ps"] == pytest.approx(12.0, abs=0.01)
    assert found["tap5_step_max_code"] == 100
    assert found["tap5_step_max_where"] == "data fall"
    assert found["tap5_step_min_ps"] == pytest.approx(5.0, abs=0.01)
    assert found["tap5_first_step_rise_data_ps"] == pytest.approx(5.0, abs=0.01)
    assert found["tap5_first_step_fall_data_ps"] == pytest.approx(6.0, abs=0.01)
    # span: rise 255 * 5, fall 254 * 6 + 12, averaged
    assert found["tap5_span_data_ps"] == pytest.approx((255 * 5 + 254 * 6 + 12) / 2, abs=0.05)
    assert found["tap5_delay_code0_ps"] == pytest.approx(1800 + 1, abs=0.01)


def test_rising_steps_not_read_as_falling(tmp_path):
    data, edge = tap_lines(2)
    edge.steps["rise"][10] = 9e-12
    found = sweeptap.tap_figures(read(tmp_path, 2, data, edge))
    assert found["tap2_step_max_where"] == "edge rise"
    assert found["tap2_step_max_code"] == 11
    assert found["tap2_step_max_edge_ps"] == pytest.approx(9.0, abs=0.01)
    assert found["tap2_step_max_data_ps"] == pytest.approx(6.0, abs=0.01)


def test_first_rising_step_not_positive_fails(tmp_path):
    data, edge = tap_lines(0)
    data.steps["rise"][0] = -1e-12
    with pytest.raises(sweeptap.TapSweepError, match="first rising step"):
        sweeptap.tap_figures(read(tmp_path, 0, data, edge))


@pytest.mark.parametrize("tap", [0, 3, 6, 7])
def test_tap_read_from_selects(tmp_path, tap):
    assert read(tmp_path, tap)["tap"] == tap


def test_moving_select_fails(tmp_path):
    moving = lambda time: np.where(time > 100e-9, VDD, 0.0)
    with pytest.raises(sweeptap.TapSweepError, match="v\\(s1\\)"):
        read(tmp_path, 0, selects=[None, moving, None])


def test_missing_output_edge_fails(tmp_path):
    with pytest.raises(sweeptap.TapSweepError):
        read(tmp_path, 1, drop=("oute", 40))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(sweeptap.TapSweepError, match="missing"):
        sweeptap.tap_delays(tmp_path)
    (tmp_path / sweeptap.WAVES_FILE).write_text("time v(vdd) v(in)\n0 1.8 0\n1e-9 1.8 x\n")
    with pytest.raises(sweeptap.TapSweepError):
        sweeptap.tap_delays(tmp_path)
    folder = write_tap(tmp_path / "short", 0, *tap_lines(0))
    text = (folder / sweeptap.WAVES_FILE).read_text().splitlines()
    (folder / sweeptap.WAVES_FILE).write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(sweeptap.TapSweepError):
        sweeptap.tap_delays(folder)


# A CORNER

def corner(tmp_path, lines=None, order=range(8)):
    results = []
    for tap in order:
        data, edge = (lines or {}).get(tap, tap_lines(tap))
        results.append(read(tmp_path, tap, data, edge))
    return sweeptap.corner_figures(results)


def test_corner_known_range_gaps_and_coarse_steps(tmp_path):
    found = corner(tmp_path)
    # longest mean: the edge section at tap 7, code 255, 1120 + 1 ps over the base, rise 255 * 5,
    # fall 2 + 255 * 6; shortest: the data section at tap 0, code 0, (0 + 2) / 2 over the base
    assert found["range_ps"] == pytest.approx(1120 + 1 + (1275 + 1532) / 2 - 1, abs=0.05)
    # tap k+1 at code 0 less tap k at code 255: 160 - 255 * 5 (rise) and 160 - 255 * 6 (fall)
    assert found["coarse_gap_max_data_rise_ps"] == pytest.approx(160 - 1275, abs=0.05)
    assert found["coarse_gap_max_data_fall_ps"] == pytest.approx(160 - 1530, abs=0.05)
    assert found["coarse_gap_max_ps"] == pytest.approx(160 - 1275, abs=0.05)
    assert found["coarse_step_max_ps"] == pytest.approx(160, abs=0.05)
    assert found["step_max_ps"] == pytest.approx(6.0, abs=0.01)
    assert found["rise_fall_max_ps"] == pytest.approx(2 + 255, abs=0.05)


@pytest.mark.parametrize("worst,other", [(2, 6), (6, 2)])
def test_corner_worst_fine_step_in_either_order(tmp_path, worst, other):
    lines = {tap: tap_lines(tap) for tap in range(8)}
    lines[worst][0].steps["rise"][50] = 14e-12
    lines[other][1].steps["fall"][70] = 11e-12
    for order in (list(range(8)), list(range(7, -1, -1))):
        found = corner(tmp_path / str(order[0]), lines, order)
        assert found["fine_step_max_ps"] == pytest.approx(14.0, abs=0.01)
        assert found["fine_step_max_tap"] == worst
        assert found["fine_step_max_code"] == 51


@pytest.mark.parametrize("wide", [1, 5])
def test_corner_positive_gap_found_at_its_tap(tmp_path, wide):
    # a coarse step larger than the fine span above tap `wide`
    lines = {tap: tap_lines(tap, coarse=160e-12) for tap in range(8)}
    for tap in range(wide + 1, 8):
        lines[tap] = (Line(1e-9 + tap * 160e-12 + 2e-9), Line(1e-9 + tap * 160e-12 + 2e-9 + 1e-12))
    found = corner(tmp_path, lines)
    # tap wide+1 at code 0 less tap wide at code 255, rise: 160 + 2000 - 1275
    assert found["coarse_gap_max_data_rise_ps"] == pytest.approx(160 + 2000 - 1275, abs=0.05)
    assert found["step_max_ps"] == pytest.approx(160 + 2000 - 1275, abs=0.05)


def test_corner_missing_or_repeated_tap_fails(tmp_path):
    with pytest.raises(sweeptap.TapSweepError, match=r"taps \[4\] are missing"):
        corner(tmp_path, order=[0, 1, 2, 3, 5, 6, 7])
    results = [read(tmp_path, tap) for tap in range(8)]
    with pytest.raises(sweeptap.TapSweepError, match="twice"):
        sweeptap.corner_figures(results + [results[3]])


def test_deck_has_one_tap_parameter():
    text = sweeptap.DECK.read_text()
    assert len(re.findall(r"(?m)^\.param tap=\d+$", text)) == 1
    assert "set num_threads=1" in text or ".option num_threads=1" in text
