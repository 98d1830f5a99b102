"""Known answers for the sdl code sweep's figures (outdrift.sweep), on synthetic waveforms."""

import numpy as np
import pytest

from outdrift import sweep

VDD = 1.8
RAMP = 5e-12  # half an edge; the crossing is at the edge's centre
WARM = 3
NPULSE = 2
CODES = sweep.CODES


def plan():
    """Input pulse starts and what each one measures, as the deck runs them."""
    starts, labels = [], []
    for k in range(WARM + CODES):
        starts.append(1e-9 + k * 1e-9)
        labels.append(("code", max(k - WARM, 0)))
    t = starts[-1] + 1e-9
    for tap, code in sweep.SEGMENTS:
        t += 5e-9
        for pulse in range(NPULSE):
            starts.append(t + pulse * 1e-9)
            labels.append(("tap", (tap, code)))
    return np.array(starts), labels


def wave(edges, time):
    """A wave that starts low and toggles at each edge time, with linear edges."""
    points_t, points_v = [0.0], [0.0]
    level = 0.0
    for edge in edges:
        points_t += [edge - RAMP, edge + RAMP]
        points_v += [level, VDD - level]
        level = VDD - level
    return np.interp(time, points_t, points_v)


class Line:
    """Delays of one section: fine steps at tap 0, taps at codes 0 and 255, rise and fall."""

    def __init__(self, base=3e-9, step_r=5e-12, step_f=6e-12, coarse=1.4e-9, skew=2e-12):
        self.base, self.skew = base, skew
        self.steps = {"rise": np.full(CODES - 1, step_r), "fall": np.full(CODES - 1, step_f)}
        self.coarse = coarse
        self.tap_extra = {"rise": np.zeros(sweep.TAPS), "fall": np.zeros(sweep.TAPS)}

    def fine(self, edge, code):
        offset = 0 if edge == "rise" else self.skew
        return self.base + offset + np.sum(self.steps[edge][:code])

    def tap(self, edge, tap, code):
        return self.fine(edge, code) + tap * self.coarse + self.tap_extra[edge][tap]

    def delay(self, edge, label):
        kind, value = label
        return self.fine(edge, value) if kind == "code" else self.tap(edge, *value)


def write_case(folder, data, edge, drop=None):
    starts, labels = plan()
    outputs = {}
    for name, line in (("outd", data), ("oute", edge)):
        edges = []
        for index, (start, label) in enumerate(zip(starts, labels)):
            if drop == (name, index):
                continue
            edges += [start + line.delay("rise", label), start + 0.5e-9 + line.delay("fall", label)]
        outputs[name] = edges
    inputs = [t for start in starts for t in (start, start + 0.5e-9)]
    every = np.concatenate([inputs] + [outputs[name] for name in outputs])
    stop = max(every) + 2e-9
    time = np.unique(np.round(np.concatenate([np.arange(0, stop, 50e-12), every - RAMP, every + RAMP]), 15))
    table = np.column_stack([time, np.full(len(time), VDD), wave(inputs, time),
                             wave(outputs["outd"], time), wave(outputs["oute"], time)])
    path = folder / sweep.WAVES_FILE
    np.savetxt(path, table, fmt="%.15e", header="time v(vdd) v(in) v(outd) v(oute)", comments="")
    return path


def figures(tmp_path, data=None, edge=None):
    write_case(tmp_path, data or Line(), edge or Line())
    return sweep.figures(sweep.delays(tmp_path))


def test_known_steps_span_and_reach(tmp_path):
    out = figures(tmp_path, Line(step_r=5e-12, step_f=6e-12), Line(step_r=4e-12, step_f=4.5e-12))
    assert out["first_step_rise_data_ps"] == pytest.approx(5.0, abs=1e-3)
    assert out["first_step_fall_data_ps"] == pytest.approx(6.0, abs=1e-3)
    assert out["first_step_rise_edge_ps"] == pytest.approx(4.0, abs=1e-3)
    assert out["first_step_fall_edge_ps"] == pytest.approx(4.5, abs=1e-3)
    assert out["fine_step_max_ps"] == pytest.approx(6.0, abs=1e-3)
    assert out["fine_step_min_ps"] == pytest.approx(4.0, abs=1e-3)
    assert out["span_data_ps"] == pytest.approx(255 * 5.5, abs=0.01)
    assert out["step_mean_data_ps"] == pytest.approx(5.5, abs=1e-4)
    assert out["codes_per_ui"] == pytest.approx(500 / 5.5, abs=1e-3)
    assert out["reach_window_codes"] == pytest.approx(255 - 500 / 5.5 - 28, abs=1e-3)
    assert out["coarse_step_max_ps"] == pytest.approx(1400, abs=0.01)
    assert out["coarse_step_codes"] == pytest.approx(1400 / 5.5, abs=1e-3)
    assert out["reach_ratio"] == pytest.approx((255 - 500 / 5.5 - 28) / (1400 / 5.5), abs=1e-4)
    # tap k at code 0 is base + k * coarse, mean of rise and fall (skew 2 ps)
    assert out["tap0_ps"] == pytest.approx(3001, abs=0.01)
    assert out["tap7_ps"] == pytest.approx(3001 + 7 * 1400, abs=0.01)
    # the coarse step of 1400 ps against a fine span of 1275 or 1530 ps
    assert out["coarse_gap_max_data_rise_ps"] == pytest.approx(1400 - 1275, abs=0.01)
    assert out["coarse_gap_max_data_fall_ps"] == pytest.approx(1400 - 1530, abs=0.01)
    # the edge section's span is shorter, 1020 ps on the rise
    assert out["coarse_gap_max_edge_rise_ps"] == pytest.approx(1400 - 1020, abs=0.01)
    assert out["step_max_ps"] == pytest.approx(380, abs=0.01)
    # longest: tap 7 at code 255, data fall; shortest: tap 0 at code 0
    longest = 3e-9 + 7 * 1.4e-9 + (255 * 5e-12 + 2e-12 + 255 * 6e-12) / 2
    assert out["range_ps"] == pytest.approx((longest - 3.001e-9) * 1e12, abs=0.01)


def test_gap_on_one_selector_and_edge_only(tmp_path):
    # a fine span longer than the coarse step everywhere, except the edge selector's fall at 3 to 4
    data, edge = Line(coarse=1.2e-9), Line(coarse=1.2e-9)
    edge.tap_extra["fall"][4:] = 400e-12
    out = figures(tmp_path, data, edge)
    assert out["coarse_gap_max_edge_fall_ps"] == pytest.approx(1200 + 400 - 1530, abs=0.01)
    assert out["coarse_gap_max_edge_rise_ps"] == pytest.approx(1200 - 1275, abs=0.01)
    assert out["coarse_gap_max_data_fall_ps"] == pytest.approx(1200 - 1530, abs=0.01)
    assert out["coarse_gap_max_data_rise_ps"] == pytest.approx(1200 - 1275, abs=0.01)
    assert out["coarse_gap_max_ps"] == pytest.approx(70, abs=0.01)
    assert out["step_max_ps"] == pytest.approx(70, abs=0.01)


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_worst_gap_in_either_order(tmp_path, first, second):
    data = Line(coarse=1.2e-9)
    data.tap_extra["rise"][first + 1:] += 90e-12
    data.tap_extra["rise"][second + 1:] += 30e-12
    out = figures(tmp_path, data, Line(coarse=1.2e-9))
    assert out["coarse_gap_max_data_rise_ps"] == pytest.approx(1200 + 90 - 1275, abs=0.01)
    assert out["coarse_step_max_ps"] == pytest.approx(1290, abs=0.01)


@pytest.mark.parametrize("early, late", [(40, 200), (200, 40)])
def test_worst_fine_step_in_either_order(tmp_path, early, late):
    data = Line()
    data.steps["fall"][early] = 11e-12
    data.steps["fall"][late] = 8e-12
    data.steps["rise"][late] = 1e-12
    out = figures(tmp_path, data, Line(coarse=1.2e-9))
    assert out["step_max_data_ps"] == pytest.approx(11, abs=1e-3)
    assert out["fine_step_max_ps"] == pytest.approx(11, abs=1e-3)
    assert out["fine_step_min_ps"] == pytest.approx(1, abs=1e-3)


def test_rise_and_fall_kept_apart(tmp_path):
    # fall 30 ps later than rise: a swapped pairing reads -30 or shifts the first steps
    data = Line(step_r=3e-12, step_f=4e-12, skew=30e-12)
    out = figures(tmp_path, data, Line(skew=-12e-12))
    assert out["first_step_rise_data_ps"] == pytest.approx(3, abs=1e-3)
    assert out["first_step_fall_data_ps"] == pytest.approx(4, abs=1e-3)
    # largest |rise - fall|: data at code 255, 30 + 255 * 1 ps
    assert out["rise_fall_max_ps"] == pytest.approx(30 + 255, abs=0.01)


def test_first_rising_step_not_positive_fails(tmp_path):
    data = Line()
    data.steps["rise"][0] = -0.1e-12
    write_case(tmp_path, data, Line())
    with pytest.raises(sweep.SweepDataError, match="first rising step"):
        sweep.figures(sweep.delays(tmp_path))


def test_missing_output_edge_fails(tmp_path):
    write_case(tmp_path, Line(), Line(), drop=("oute", 100))
    with pytest.raises(sweep.SweepDataError, match="missing or extra"):
        sweep.delays(tmp_path)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(sweep.SweepDataError, match="missing"):
        sweep.delays(tmp_path)
    path = write_case(tmp_path, Line(), Line())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(sweep.SweepDataError):
        sweep.delays(tmp_path)


def test_missing_segment_fails(tmp_path):
    path = write_case(tmp_path, Line(), Line())
    table = np.loadtxt(path, skiprows=1)
    keep = table[:, 0] < table[-1, 0] - 14e-9
    np.savetxt(path, table[keep], fmt="%.15e", header="time v(vdd) v(in) v(outd) v(oute)", comments="")
    with pytest.raises(sweep.SweepDataError):
        sweep.delays(tmp_path)


# PILOTS AND CPU

def write_pilot(folder, level, lead, stage, joiner="."):
    """Input pulses at 1, 2, 3 ns and every node n0..n64 of both sections after lead + j*stage,
    named as on the schematic (joiner ".") or on the drawn cell's extraction ("_")."""
    inputs = [t for start in (1e-9, 2e-9, 3e-9) for t in (start, start + 0.5e-9)]
    time = np.unique(np.round(np.concatenate([np.arange(0, 12e-9, 20e-12)]
                                             + [np.array(inputs) + lead + j * stage + d
                                                for j in range(65) for d in (-RAMP, RAMP)]), 15))
    columns, names = [np.full(len(time), VDD), wave(inputs, time)], ["v(vdd)", "v(in)"]
    for section in sweep.SECTIONS:
        for j in range(65):
            node = wave([t + lead + j * stage for t in inputs], time)
            # n0 falls on a rising input edge, and every stage inverts
            columns.append(VDD - node if j % 2 == 0 else node)
            names.append(f"v(xsdl.xfine_{section}{joiner}n{j})")
    np.savetxt(folder / sweep.PILOT_FILES[level], np.column_stack([time] + columns), fmt="%.15e",
               header="time " + " ".join(names), comments="")


def test_pilot_known_lead_and_stage(tmp_path):
    write_pilot(tmp_path, 0, 336e-12, 42e-12)
    write_pilot(tmp_path, 1, 336e-12, 52e-12)
    out = sweep.schedule(tmp_path)
    assert out["schedule_lead_data_ps"] == pytest.approx(336, abs=0.01)
    assert out["schedule_stage_edge_code0_ps"] == pytest.approx(42, abs=0.01)
    assert out["schedule_stage_data_code255_ps"] == pytest.approx(52, abs=0.01)
    # each line a third of a period before its node's rising edge, half a period after the fall
    assert out["schedule_margin_ps"] == pytest.approx(1000 / 6, abs=0.01)


def test_pilot_on_extracted_names(tmp_path):
    write_pilot(tmp_path, 0, 336e-12, 42e-12, "_")
    write_pilot(tmp_path, 1, 336e-12, 52e-12, "_")
    out = sweep.schedule(tmp_path)
    assert out["schedule_lead_data_ps"] == pytest.approx(336, abs=0.01)
    assert out["schedule_stage_data_code255_ps"] == pytest.approx(52, abs=0.01)


def test_pilot_with_neither_or_both_names_fails(tmp_path):
    write_pilot(tmp_path, 0, 336e-12, 42e-12)
    path = tmp_path / sweep.PILOT_FILES[0]
    text = path.read_text()
    path.write_text(text.replace("xfine_data.n0)", "xfine_data.x0)", 1))
    with pytest.raises(sweep.SweepDataError, match="neither"):
        sweep.pilot(tmp_path, 0)
    header, rest = text.split("\n", 1)
    path.write_text(header + " v(xsdl.xfine_data_n0)\n" + rest)
    with pytest.raises(sweep.SweepDataError, match="both"):
        sweep.pilot(tmp_path, 0)


def test_pilot_lead_past_half_a_period(tmp_path):
    # a lead over half a period must still be read from the same input edge
    write_pilot(tmp_path, 0, 620e-12, 42e-12)
    write_pilot(tmp_path, 1, 620e-12, 52e-12)
    assert sweep.schedule(tmp_path)["schedule_lead_edge_ps"] == pytest.approx(620, abs=0.01)
