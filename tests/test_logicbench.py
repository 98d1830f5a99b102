import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import schedule as sched  # noqa: E402
from outdrift import logicbench  # noqa: E402


# RCLK SCHEDULE

def test_rclk_rises_every_eighth_edge_after_the_strobe_delay():
    rises = sched.rclk_rises(24, first_edge_ps=1000, strobe_delay_ps=2500)
    assert rises == [3500, 7500, 11500]


def test_rclk_period_is_eight_unit_intervals():
    rises = sched.rclk_rises(8 * 10, 0, 0)
    assert set(np.diff(rises)) == {4000}


@pytest.mark.parametrize("edges", [0, 12, 25])
def test_rclk_needs_whole_bytes_of_edges(edges):
    with pytest.raises(sched.ScheduleError):
        sched.rclk_rises(edges, 0, 1000)


def test_rclk_refuses_a_negative_strobe_delay():
    with pytest.raises(sched.ScheduleError):
        sched.rclk_rises(16, 0, -1)


def test_each_rise_hands_out_edges_twelve_to_five_before_it():
    assert sched.delivered_edges(0) == list(range(-12, -4))
    assert sched.delivered_edges(1) == list(range(-4, 4))
    assert sched.delivered_edges(5) == list(range(28, 36))


# DESER DELAY

def test_deser_outputs_follow_each_rise_by_its_delay():
    assert sched.output_times([1000, 5000], 300) == [1300, 5300]
    assert sched.output_times([1000], 550) == [1550]


@pytest.mark.parametrize("delay", [299, 551, -400])
def test_deser_delay_outside_its_range_fails(delay):
    with pytest.raises(sched.ScheduleError):
        sched.output_times([0], delay)


def deser_with_zero_power_up():
    deser = sched.Deser(np.random.default_rng(1))
    deser.stale[:] = 0
    return deser


def test_deser_delivers_a_burst_in_order_and_keeps_its_tail():
    deser = deser_with_zero_power_up()
    edges = 48
    data = (np.arange(edges) % 3 == 0).astype(np.int8)
    edge = (np.arange(edges) % 5 == 0).astype(np.int8)
    got_d, got_e, toggles = [], [], []
    for rise in range(edges // 8):
        d, e, toggle = deser.byte(rise, data, edge)
        got_d.append(d)
        got_e.append(e)
        toggles.append(toggle)
    stream = np.concatenate([sched.unpack(value, 8) for value in got_d])
    stream_e = np.concatenate([sched.unpack(value, 8) for value in got_e])
    # twelve edges of power-up zeros, then the burst from its first edge in order
    assert stream[:12].tolist() == [0] * 12
    assert stream[12:].tolist() == data[:edges - 12].tolist()
    assert stream_e[12:].tolist() == edge[:edges - 12].tolist()
    assert toggles == [1, 0, 1, 0, 1, 0]

    deser.end_burst(data, edge)
    first, _, _ = deser.byte(0, np.zeros(16, np.int8), np.zeros(16, np.int8))
    second, _, _ = deser.byte(1, np.ones(16, np.int8), np.ones(16, np.int8))
    assert sched.unpack(first, 8).tolist() == data[edges - 12:edges - 4].tolist()
    assert sched.unpack(second, 8).tolist() == data[edges - 8:edges - 4].tolist() + [1] * 4


def test_deser_refuses_a_byte_whose_samples_are_not_there():
    deser = deser_with_zero_power_up()
    with pytest.raises(sched.ScheduleError):
        deser.byte(3, np.zeros(10, np.int8), np.zeros(10, np.int8))


def test_pack_puts_the_first_bit_in_bit_zero():
    assert sched.pack([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert sched.pack([0, 0, 0, 0, 0, 0, 0, 1]) == 0x80
    assert sched.unpack(0x3A5CC5E1, 32)[:4].tolist() == [1, 0, 0, 0]


def test_burst_bits_frame_the_data_with_preamble_and_postamble():
    bits = sched.burst_bits(np.ones(32, np.int8))
    assert len(bits) == 8 + 32 + 16
    assert bits[:8].sum() == 0 and bits[8:40].sum() == 32 and bits[40:].sum() == 0
    with pytest.raises(sched.ScheduleError):
        sched.burst_bits(np.ones(31, np.int8))
    with pytest.raises(sched.ScheduleError):
        sched.burst_bits(np.full(32, 2, np.int8))


# THERMOMETER COUNT

@pytest.mark.parametrize("code", [0, 1, 37, 128, 254, 255])
def test_thermometer_count_of_known_codes(code):
    assert sched.therm_count((1 << code) - 1) == code


def test_thermometer_count_of_a_vector_string_msb_first():
    text = "0" * 200 + "1" * 55
    assert sched.therm_count(text) == 55


@pytest.mark.parametrize("value", [0b101, 0b110, 1 << 254, (1 << 255) - 2])
def test_a_vector_that_is_not_a_thermometer_fails(value):
    with pytest.raises(sched.ScheduleError):
        sched.therm_count(value)


@pytest.mark.parametrize("text", ["x" + "1" * 254, "1" * 254, "0" * 254 + "z", ""])
def test_an_unknown_or_short_vector_fails(text):
    with pytest.raises(sched.ScheduleError):
        sched.therm_count(text)


def test_a_vector_wider_than_the_section_fails():
    with pytest.raises(sched.ScheduleError):
        sched.therm_count((1 << 256) - 1)
    with pytest.raises(sched.ScheduleError):
        sched.therm_count(None)


# RESULTS OF THE BENCH

def test_outcome_reads_pass_and_miss():
    assert logicbench.outcome("a", {"passed": True, "detail": ""}) is True
    assert logicbench.outcome("a", {"passed": False}) is False


@pytest.mark.parametrize("result", [None, {}, {"passed": "yes"}, {"passed": 1}, []])
def test_a_missing_or_garbled_result_fails(result):
    with pytest.raises(logicbench.CaseError):
        logicbench.outcome("a", result)


def test_read_result_of_missing_and_garbled_files(tmp_path):
    assert logicbench.read_result(tmp_path / "none.json") is None
    bad = tmp_path / "bad.json"
    bad.write_text("{passed: tru")
    with pytest.raises(logicbench.CaseError):
        logicbench.read_result(bad)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"passed": False, "detail": "x"}))
    assert logicbench.read_result(good)["passed"] is False


def test_summary_counts_and_lists_each_miss_in_both_orders():
    lines = logicbench.summary({"one": True, "two": False, "three": False}, 0)
    assert lines == ["failures = 2", "cases = 3", "reset_unknown_outputs = 0",
                     "budget_misses = 0", "miss = two", "miss = three"]
    lines = logicbench.summary({"three": False, "one": True}, 4)
    assert lines == ["failures = 1", "cases = 2", "reset_unknown_outputs = 4",
                     "budget_misses = 0", "miss = three"]


def test_budget_misses_are_counted_apart_from_failures():
    missed = logicbench.budget_misses("step", {"passed": True, "budget_misses": ["edge 35 ps"]})
    assert missed == ["step: edge 35 ps"]
    assert logicbench.budget_misses("step", {"passed": True}) == []
    lines = logicbench.summary({"step": True, "other": True}, 0, missed + ["other: lock 47 ps"])
    assert lines == ["failures = 0", "cases = 2", "reset_unknown_outputs = 0",
                     "budget_misses = 2", "budget_miss = step: edge 35 ps",
                     "budget_miss = other: lock 47 ps"]


@pytest.mark.parametrize("found", ["edge 35 ps", [3], [""], None])
def test_garbled_budget_misses_fail(found):
    with pytest.raises(logicbench.CaseError):
        logicbench.budget_misses("step", {"passed": True, "budget_misses": found})


def test_summary_of_no_case_fails():
    with pytest.raises(logicbench.CaseError):
        logicbench.summary({}, 0)


def test_every_case_runs_in_exactly_one_group():
    names = [name for group in logicbench.GROUPS for name in group]
    assert len(names) == len(set(names))
    source = (Path(logicbench.__file__).resolve().parent.parent / "benches" / "logic"
              / "cases.py").read_text()
    for name in names:
        assert f"async def {name}(dut, job)" in source
    assert len(names) >= 6


# WORST START PHASE

def test_worst_phase_of_one_window_is_at_its_far_ends():
    # one window 100 to 400 in a period of 500: phases 0..100 and 400..500 miss it entirely
    phase, margin = logicbench.worst_phase([(100.0, 400.0)], 500.0, 10.0)
    assert margin == pytest.approx(-100.0)
    assert phase == pytest.approx(0.0)


def test_worst_phase_between_two_windows_in_both_orders():
    windows = [(0.0, 300.0), (350.0, 700.0)]
    for order in (windows, windows[::-1]):
        phase, margin = logicbench.worst_phase(order, 500.0, 5.0)
        # the gap from 300 to 350 is covered by neither window, worst in its middle
        assert margin == pytest.approx(-25.0)
        assert phase == pytest.approx(325.0)


def test_worst_phase_reaches_a_window_a_period_up():
    phase, margin = logicbench.worst_phase([(600.0, 1200.0)], 500.0, 10.0)
    assert margin == pytest.approx(50.0)


# LINK WRAPPERS OF THE CASES

def double_link():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import logic_link_double
    return logic_link_double.Link(None, 1)


def test_a_shifted_link_takes_its_samples_that_many_edges_later():
    import cases
    from outdrift.lanedeck import Codes
    link = double_link()
    bits = np.resize(np.array([1, 0, 0, 1, 1, 1, 0, 1], np.int8), 64)
    codes = Codes(0, 50, 0, 100, 150)
    d, _ = link.sample(bits, codes)
    for shift in (4, -3):
        later, _ = cases.Shifted(double_link(), shift).sample(bits, codes)
        if shift > 0:
            assert later[shift:].tolist() == d[:-shift].tolist()
            assert later[:shift].tolist() == [0] * shift
        else:
            assert later[:shift].tolist() == d[-shift:].tolist()


def test_a_closed_eye_gives_samples_unrelated_to_the_bits():
    import cases
    from outdrift.lanedeck import Codes
    bits = np.zeros(4000, np.int8)
    d, e = cases.ClosedEye(double_link(), 3).sample(bits, Codes(0, 50, 0, 100, 150))
    assert 0.4 < d.mean() < 0.6 and 0.4 < e.mean() < 0.6


def test_the_master_of_an_unreachable_eye_reads_early_everywhere():
    import cases
    from outdrift.lanedeck import Codes
    link = cases.MasterEarly(double_link())
    assert {link.master(Codes(0, 10, 0, 10, code)) for code in (0, 128, 255)} == {(0, 1)}


# MASTER DETECTOR TABLE

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_detector_table_is_the_links_reading_at_every_code(corner):
    import harness
    from model.figures import load
    from model.link import Link
    from outdrift.lanedeck import Codes
    link = Link(load(Path("tests/cases") / f"figures_{corner}.json"), 1)
    link.jitter = False
    for sel, data in ((0, 0), (1, 37)):
        table = harness.master_readings(link, Codes(sel, data, sel, 0, 0))
        expected = [link.master(Codes(sel, data, sel, 0, code)) for code in range(256)]
        assert [(int(r), int(f)) for r, f in zip(*table)] == expected
    # from data code 0: early at the master's start code, late past one UI
    table = harness.master_readings(link, Codes(0, 0, 0, 0, 0))
    late = [code for code in range(256) if (table[0][code], table[1][code]) == (1, 0)]
    assert (table[0][40], table[1][40]) == (0, 1)
    assert late and min(late) > 40


def test_detector_table_packs_bit_k_for_code_k():
    import harness
    row = np.zeros(256, int)
    row[[0, 3, 255]] = 1
    assert harness.pack_table(row) == 1 | 8 | 1 << 255
    with pytest.raises(harness.HarnessError):
        harness.pack_table(row[:255])
    row[5] = 2
    with pytest.raises(harness.HarnessError):
        harness.pack_table(row)
