"""The first-edge figures of benches/blocks/sdl_quiet.sp, run in ngspice on edges with known delays."""

from pathlib import Path

import pytest

import ngspice_deck

DECK = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "sdl_quiet.sp"
SECTIONS = ("data", "edge", "master", "dq")
PS = 1e-12
NS = 1e-9
RAMP = 40 * PS
HIGH = 1.8
# rising input edges of the two groups; each falls half a period later
STARTS = [1 * NS + k * NS for k in range(10)] + [30 * NS + k * NS for k in range(10)]


def measurement_block():
    """The deck's MEASUREMENTS section, from its heading to the end of the control block."""
    lines = DECK.read_text().splitlines()
    start = lines.index("* MEASUREMENTS")
    end = lines.index(".endc", start)
    return lines[start:end]


def pwl(name, node, rises, falls):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + RAMP, HIGH), (fall, HIGH), (fall + RAMP, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"V{name} {node} 0 PWL({text})", f"R{name} {node} 0 1k"]


def delays(settled, first_rest=0.0, first_1us=0.0, odd=None):
    """Delays of the 20 edges: settled ones, the two first edges moved, one more edge if asked."""
    values = [settled] * 20
    values[0] += first_rest
    values[10] += first_1us
    if odd:
        values[odd[0]] += odd[1]
    return values


def run(tmp_path, outputs, end_rest=30 * NS, end_1us=60 * NS, skip=None):
    """outputs maps a section to (rise delays, fall delays) in seconds, one per input edge."""
    lines = ["first edge figures"]
    rises = STARTS
    falls = [t + 0.5 * NS for t in STARTS]
    lines += pwl("in", "a", rises, falls)
    lines += pwl("inq", "aq", [t + 0.1 * NS for t in rises], [t + 0.1 * NS for t in falls])
    for section in SECTIONS:
        rise_d, fall_d = outputs[section]
        shift = 0.1 * NS if section == "dq" else 0.0
        out_rises = [t + shift + d for t, d in zip(rises, rise_d)]
        out_falls = [t + shift + d + 0.5 * NS for t, d in zip(rises, fall_d)]
        if skip and skip[0] == section:
            del out_rises[skip[1]], out_falls[skip[1]]
        lines += pwl(section, f"o_{section}", out_rises, out_falls)
    lines += [".control", "tran 1p 65n 0 5p", "let half = 0.9",
              f"let end_rest = {end_rest!r}", f"let end_1us = {end_1us!r}"]
    for section in SECTIONS:
        node = "aq" if section == "dq" else "a"
        lines += [f"let in_{section} = v({node})", f"let out_{section} = v(o_{section})"]
    lines += measurement_block() + [".endc", ".end", ""]
    return ngspice_deck.figures(tmp_path, lines, "quiet")


def known_outputs():
    """Each section its own delays and first-edge errors, unequal so a swap shows."""
    outputs = {}
    for index, section in enumerate(SECTIONS):
        scale = index + 1
        base = (2000 + 500 * index) * PS
        outputs[section] = (
            delays(base, first_rest=3 * scale * PS, first_1us=-2 * scale * PS,
                   odd=(15, 0.8 * scale * PS)),
            delays(base + 7 * PS, first_rest=-5 * scale * PS, first_1us=11 * scale * PS,
                   odd=(5, -1.5 * scale * PS)))
    return outputs


def test_known_first_edges_settled_delays_and_spread(tmp_path):
    figures = run(tmp_path, known_outputs())
    for index, section in enumerate(SECTIONS):
        scale = index + 1
        base = 2000 + 500 * index
        assert figures[f"first_rest_{section}_rise_ps"] == pytest.approx(3 * scale, abs=0.02)
        assert figures[f"first_rest_{section}_fall_ps"] == pytest.approx(-5 * scale, abs=0.02)
        assert figures[f"first_1us_{section}_rise_ps"] == pytest.approx(-2 * scale, abs=0.02)
        assert figures[f"first_1us_{section}_fall_ps"] == pytest.approx(11 * scale, abs=0.02)
        assert figures[f"settled_{section}_rise_ps"] == pytest.approx(base, abs=0.02)
        assert figures[f"settled_{section}_fall_ps"] == pytest.approx(base + 7, abs=0.02)
        assert figures[f"spread_{section}_rise_ps"] == pytest.approx(0.8 * scale, abs=0.02)
        assert figures[f"spread_{section}_fall_ps"] == pytest.approx(1.5 * scale, abs=0.02)


def test_spread_takes_either_group_and_either_sign(tmp_path):
    outputs = known_outputs()
    rise, fall = outputs["data"]
    rise = delays(2000 * PS, odd=(4, -2.5 * PS))
    fall = delays(2007 * PS, odd=(19, 4.0 * PS))
    outputs["data"] = (rise, fall)
    figures = run(tmp_path, outputs)
    assert figures["spread_data_rise_ps"] == pytest.approx(2.5, abs=0.02)
    assert figures["spread_data_fall_ps"] == pytest.approx(4.0, abs=0.02)
    assert figures["first_rest_data_rise_ps"] == pytest.approx(0.0, abs=0.02)


def test_lost_output_edge_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, known_outputs(), skip=("master", 10))


def test_edge_after_the_fine_step_fails(tmp_path):
    with pytest.raises(RuntimeError, match="fine time step"):
        run(tmp_path, known_outputs(), end_1us=42 * NS)


def test_missing_output_fails(tmp_path):
    outputs = known_outputs()
    lines = measurement_block()
    assert any("out_{$section}" in line for line in lines)
    with pytest.raises(RuntimeError):
        run(tmp_path, outputs, skip=("dq", slice(0, 20)))
