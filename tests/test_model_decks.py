import numpy as np
import pytest

from model import decks
from outdrift import prbs, spice
from outdrift.lanedeck import UI
from outdrift.run_block import cell_netlist


def square(time, edges, high=1.8):
    """0 V until the first edge, then toggling at each edge with 20 ps ramps."""
    wave = np.zeros(len(time))
    for index, edge in enumerate(edges):
        step = np.clip((time - edge) / 20e-12 + 0.5, 0.0, 1.0) * high
        wave = wave + (step if index % 2 == 0 else -step)
    return wave


def test_printed_figures():
    log = "fig a_r2 3.1E-09\nnoise\nfig b_f2 -2e-12\n"
    assert decks.printed(log, ["a_r2", "b_f2"]) == {"a_r2": 3.1e-9, "b_f2": -2e-12}
    with pytest.raises(spice.SimulationError, match="no c"):
        decks.printed(log, ["a_r2", "c"])
    with pytest.raises(spice.SimulationError, match="twice"):
        decks.printed(log + "fig a_r2 1\n", ["a_r2"])
    with pytest.raises(spice.SimulationError, match="no number"):
        decks.printed("fig a_r2 fast\n", ["a_r2"])


def test_paired_edges_known_delay():
    time = np.arange(0, 20e-9, 1e-12)
    edges = 1e-9 + np.array([0, 1, 3, 4, 7, 8, 9, 12]) * UI
    source = square(time, edges, 0.3)
    delayed = square(time, edges + 230e-12)
    inputs, outputs, senses = decks.paired_edges(time, source, 0.15, delayed, 0.9, 0.0)
    assert np.allclose(outputs - inputs, 230e-12, atol=0.5e-12)
    assert list(senses) == [1, -1] * 4
    with pytest.raises(spice.SimulationError):
        decks.paired_edges(time, source, 0.15, square(time, edges[:-2] + 230e-12), 0.9, 0.0)


def test_run_lengths():
    index, runs = decks.run_lengths([0, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 0])
    assert list(index) == [3, 4, 6, 11]
    assert list(runs) == [3, 1, 2, 4]


def test_superposed_pulses():
    step = 5e-12
    pulse = np.zeros(400)
    pulse[10:110] = 0.3
    time = np.array([60e-12, 560e-12, 1060e-12, 1560e-12])
    wave = decks.superpose(pulse, step, [1, 1, 0, 1], time, start=0.0, low=0.01)
    assert np.allclose(wave, [0.31, 0.31, 0.01, 0.31])


def test_flip_of_a_sweep():
    offsets = np.arange(-40e-12, 40e-12, 2e-12)
    early = offsets < -11e-12
    assert decks.flip(offsets, early) == pytest.approx(-11e-12, abs=1.1e-12)
    assert decks.flip(offsets[::-1], early[::-1]) == pytest.approx(-11e-12, abs=1.1e-12)
    with pytest.raises(spice.SimulationError):
        decks.flip(offsets, ~early)
    mixed = early.copy()
    mixed[30] = True
    with pytest.raises(spice.SimulationError):
        decks.flip(offsets, mixed)


def test_decision_offset_of_known_samplers():
    time = np.arange(0, 70e-9, 1e-12)
    bits = prbs.prbs7(130)
    edges = 1e-9 + np.nonzero(bits[1:] != bits[:-1])[0] * UI + UI
    wave = square(time, edges) - 0.9
    clocks = 1.2e-9 + np.arange(110) * (UI + 5e-12)
    decided = np.interp(clocks + 30e-12, time, wave) > 0
    offset, spread = decks.decision_offset(clocks, decided, time, wave)
    assert offset == pytest.approx(30e-12, abs=3e-12)
    assert 0 < spread < 2e-12
    with pytest.raises(spice.SimulationError):
        decks.decision_offset(clocks, ~decided, time, wave)
    # a shut eye: decisions that fit no point still give the samplers' point of most fits
    shut = decided.copy()
    shut[::7] = ~shut[::7]
    with pytest.raises(spice.SimulationError):
        decks.decision_offset(clocks, shut, time, wave)
    offset, _ = decks.decision_offset(clocks, shut, time, wave, closed=True)
    assert offset == pytest.approx(30e-12, abs=10e-12)


def test_decision_offset_of_two_spans_takes_the_longer():
    """Decisions that fit every offset but a 20 ps dip 100 ps before each clock edge: the
    longer span runs from -90 ps to the end of the search, its middle near +80 ps."""
    time = np.arange(0, 70e-9, 1e-12)
    clocks = 1.2e-9 + np.arange(100) * 600e-12
    wave = np.ones_like(time)
    for clock in clocks:
        wave[(time > clock - 110e-12) & (time < clock - 90e-12)] = -1.0
    decided = np.ones(len(clocks), dtype=bool)
    offset, _ = decks.decision_offset(clocks, decided, time, wave)
    assert offset == pytest.approx((-90e-12 + UI / 2) / 2, abs=2e-12)
    early = wave.copy()
    for clock in clocks:
        early[(time > clock + 90e-12) & (time < clock + 110e-12)] = -1.0
        early[(time > clock - 110e-12) & (time < clock - 90e-12)] = 1.0
    offset, _ = decks.decision_offset(clocks, decided, time, early)
    assert offset == pytest.approx((-UI / 2 + 90e-12) / 2, abs=2e-12)


def test_parked_sdl_keeps_the_ports_and_cuts_two_sections():
    cells = cell_netlist()
    name, extra = decks.parked_cells(cells, "d")
    assert spice.ports(cells + extra, name) == spice.ports(cells, "sdl")
    assert spice.ports(extra, decks.PARKED) == spice.ports(cells, "sdl_fine")
    joined = extra.replace("\n+", " ")
    assert sum(line.lower().startswith("x") and line.endswith(decks.PARKED)
               for line in joined.splitlines()) == 2
    assert any(line.lower().startswith("xfine_data") and line.endswith(" sdl_fine")
               for line in joined.splitlines())


def test_detector_section_stands_alone():
    text = decks.detector_cells(cell_netlist())
    # signoff's netlists carry no comments
    bare = "\n".join(line for line in cell_netlist().splitlines() if not line.startswith("*"))
    assert decks.detector_cells(bare) == text
    assert text.startswith(".subckt model_mpd outd outm oute mpd_r mpd_f vdd vss")
    assert text.count("sdl_pd") == 2
    with pytest.raises(spice.SimulationError):
        decks.detector_cells(".subckt sdl in outd vdd vss\nR1 in outd 1\n.ends\n")


def test_drift_check_in_both_directions():
    class Setting:
        vdd = 1.71
    corner = {"sdl_rise": [3.8e-9] + [0.0] * 7 + [6.6e-9]}
    slower = {"sdl_rise": [4.2e-9, 7.3e-9]}
    faster = {"sdl_rise": [3.5e-9, 6.0e-9]}
    decks.check_drift(Setting, [(-40.0, 1.80)], {**corner, "drift": [faster]})
    with pytest.raises(spice.SimulationError, match="not faster"):
        decks.check_drift(Setting, [(-40.0, 1.80)], {**corner, "drift": [slower]})
    Setting.vdd = 1.89
    decks.check_drift(Setting, [(105.0, 1.80)], {**corner, "drift": [slower]})
    with pytest.raises(spice.SimulationError, match="not slower"):
        decks.check_drift(Setting, [(105.0, 1.80)], {**corner, "drift": [faster]})
    with pytest.raises(spice.SimulationError, match="did not move"):
        decks.check_drift(Setting, [(-40.0, 1.89)], {**corner, "drift": [
            {"sdl_rise": [3.801e-9, 6.601e-9]}]})


def test_matched_edges_lose_a_pulse_that_never_crosses():
    """A single high bit whose pulse never reaches the output: its two edges are lost, every
    other edge keeps its 4.7 ns delay, even though the delay spans many edges."""
    time = np.arange(0, 40e-9, 1e-12)
    edges = 1e-9 + np.array([0, 1, 3, 4, 7, 8, 9, 12, 14, 16, 17, 19]) * UI
    delayed_edges = np.delete(edges, [4, 5]) + 4.7e-9
    inputs, outputs, senses, extra = decks.matched_edges(
        time, square(time, edges, 0.3), 0.15, square(time, delayed_edges), 0.9, 0.0)
    assert list(np.nonzero(np.isnan(outputs))[0]) == [4, 5]
    kept = ~np.isnan(outputs)
    assert np.allclose(outputs[kept] - inputs[kept], 4.7e-9, atol=0.5e-12)
    assert len(extra) == 0


def test_matched_edges_keep_spurious_crossings_apart():
    time = np.arange(0, 40e-9, 1e-12)
    edges = 1e-9 + np.array([0, 1, 3, 4, 7, 8, 9, 12, 14, 16]) * UI
    glitch = np.sort(np.concatenate((edges + 300e-12, [edges[6] + 300e-12 + 200e-12,
                                                        edges[6] + 300e-12 + 260e-12])))
    _, outputs, _, extra = decks.matched_edges(time, square(time, edges, 0.3), 0.15,
                                               square(time, glitch), 0.9, 0.0)
    assert not np.isnan(outputs).any()
    assert np.allclose(extra, [edges[6] + 500e-12, edges[6] + 560e-12], atol=1e-12)


def test_path_table_marks_lost_classes():
    inputs = np.arange(16) * 1e-9
    delays = np.full(16, 1e-9)
    delays[[4, 12]] = 1.2e-9                         # rises after runs of 3
    delays[1] = np.nan                               # one of the two falls after a single bit
    outputs = inputs + delays
    senses = np.array([1, -1] * 8)
    runs = np.array([1, 1, 2, 2, 3, 3, 4, 4] * 2)
    table = decks.path_table(inputs, outputs, senses, runs)
    assert table["path_lost_fall"] == [0.5, 0.0, 0.0, 0.0]
    assert table["path_lost_rise"] == [0.0, 0.0, 0.0, 0.0]
    assert table["path_fall"] == pytest.approx([1e-9] * 4)
    assert table["path_rise"] == pytest.approx([1e-9, 1e-9, 1.2e-9, 1e-9])
    # a spurious crossing after the output of the rise after two bits is laid on that rise
    table = decks.path_table(inputs, outputs, senses, runs, extra=[2e-9 + 1.5e-9])
    assert table["path_lost_rise"] == [0.0, 0.5, 0.0, 0.0]


def test_matched_edges_fail_without_source_edges():
    time = np.arange(0, 10e-9, 1e-12)
    edges = 1e-9 + np.array([0, 1, 3]) * UI
    with pytest.raises(spice.SimulationError):
        decks.matched_edges(time, square(time, edges, 0.3), 0.15, square(time, edges), 0.9, 0.0)


def test_link_timing_of_known_crossings():
    """Pads crossing VREF 300 ps after each boundary rising and 320 ps falling, on DQS 10 ps
    earlier, and the receiver 200 ps after the DQ pad: the figures give exactly those."""
    dq, dqs = decks.link_drift_bits()
    time = np.arange(0, decks.LINK_START + (len(dq) + 2) * UI, 1e-12)

    def wave(bits, rise, fall, high):
        index = np.nonzero(bits[1:] != bits[:-1])[0] + 1
        edges = decks.LINK_START + index * UI + np.where(bits[index] == 1, rise, fall)
        return square(time, edges, high)

    waves = {"scale": time, "dq_pad_rx": wave(dq, 300e-12, 320e-12, 0.3),
             "dqs_pad_rx": wave(dqs, 290e-12, 310e-12, 0.3),
             "dq_rxp": wave(dq, 500e-12, 520e-12, 1.8), "dqs_rxp": wave(dqs, 490e-12, 510e-12, 1.8)}
    found = decks.link_timing(waves, (dq, dqs), 0.15, 0.9)
    assert found["dq_rise"] == pytest.approx(300e-12, abs=0.5e-12)
    assert found["dq_fall"] == pytest.approx(320e-12, abs=0.5e-12)
    assert found["dqs_rise"] == pytest.approx(290e-12, abs=0.5e-12)
    assert found["rx_rise"] == pytest.approx(200e-12, abs=0.5e-12)
    assert found["high"] == pytest.approx(0.3) and found["low"] == pytest.approx(0.0)
    # a pad that misses a transition fails
    waves["dq_pad_rx"] = wave(np.where(np.arange(len(dq)) == 40, 1 - dq, dq), 300e-12, 320e-12,
                              0.3)
    with pytest.raises(spice.SimulationError):
        decks.link_timing(waves, (dq, dqs), 0.15, 0.9)


def test_link_drift_deck_steps_vddq_and_vref_with_vdd():
    class Stub:
        corner, vdd, vddq = "ss_cold", 1.71, 0.57
        cells = cell_netlist()

        def preamble(self, title):
            return f"{title}\n"

    deck = decks.link_drift_deck(Stub(), [(105.0, 1.71), (-40.0, 1.8)], 0.25)
    assert deck.count("tran 10p") == 3
    assert "alter vip dc=1.8\nalter viq dc=0.6\nalter vref dc=0.15\n" in deck
    assert "option temp=105\nalter vip dc=1.71\nalter viq dc=0.57\nalter vref dc=0.1425\n" in deck
    assert deck.index("model_link_drift_c.txt") < deck.index("option temp=105")


def test_link_drift_tables_missing_or_garbled_fail(monkeypatch, tmp_path):
    class Stub:
        corner, vdd, vddq, folder = "ss_cold", 1.71, 0.57, tmp_path
        cells = cell_netlist()

        def preamble(self, title):
            return f"{title}\n"

    monkeypatch.setattr(decks, "run", lambda deck, setting, name: 1.0)
    with pytest.raises(OSError):
        decks.measure_link_drift(Stub(), [(105.0, 1.71)], 0.25)
    for label in ("c", "p0"):
        (tmp_path / f"model_link_drift_{label}.txt").write_text("time v(dq_pad_rx)\n1 fast\n")
    with pytest.raises(ValueError):
        decks.measure_link_drift(Stub(), [(105.0, 1.71)], 0.25)


def test_parallel_fingers_count_as_one_transistor():
    a = "X1 xfine_edge_xin en_e vss vss sky130_fd_pr__nfet_01v8 ad=0.3 w=1.17 l=0.15"
    b = "X7 vss en_e xfine_edge_xin vss sky130_fd_pr__nfet_01v8 ad=0.3 w=1.17 l=0.15"
    c = "X8 xfine_edge_xin xfine_edge_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"
    d = "X9 xfine_edge_xin en_e vss vss sky130_fd_pr__pfet_01v8 w=1.17 l=0.15"
    assert decks.parallel_key(a) == decks.parallel_key(b)
    assert len({decks.parallel_key(line) for line in (a, b, c, d)}) == 3
