"""The rise-fall figures of benches/dq_line.sp, run in ngspice on edges with known delays."""

from pathlib import Path

import pytest

import ngspice_deck

DECK = Path(__file__).resolve().parents[1] / "benches" / "dq_line.sp"
PS = 1e-12
NS = 1e-9
RAMP = 40 * PS
HIGH = 1.8
EDGES = 8
# the deck's input rests high, falls at 0.5 ns and rises at 1 ns, at 1 GHz
FALLS = [0.5 * NS + k * NS for k in range(EDGES)]
RISES = [1.0 * NS + k * NS for k in range(EDGES)]


def measurement_block():
    """The deck's MEASUREMENTS section, from its heading to the end of the control block."""
    lines = DECK.read_text().splitlines()
    start = lines.index("* MEASUREMENTS")
    end = lines.index(".endc", start)
    return lines[start:end]


def pwl(name, node, falls, rises):
    """A wave that rests high and takes the given falling and rising edges in turn."""
    points = [(0.0, HIGH)]
    for fall, rise in zip(falls, rises):
        points += [(fall, HIGH), (fall + RAMP, 0.0), (rise, 0.0), (rise + RAMP, HIGH)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"V{name} {node} 0 PWL({text})", f"R{name} {node} 0 1k"]


def run(tmp_path, rise_delays, fall_delays, drop=None, invert=False, out="o"):
    """rise_delays and fall_delays in seconds, one per input edge; drop takes one output edge
    pair away, invert swaps the output's rest level."""
    out_falls = [t + d for t, d in zip(FALLS, fall_delays)]
    out_rises = [t + d for t, d in zip(RISES, rise_delays)]
    if drop is not None:
        del out_falls[drop], out_rises[drop]
    lines = ["dq line figures"]
    lines += pwl("in", "a", FALLS, RISES)
    if invert:
        # rests low: rises where the line would fall
        points = [(0.0, 0.0)]
        for rise, fall in zip(out_falls, out_rises):
            points += [(rise, 0.0), (rise + RAMP, HIGH), (fall, HIGH), (fall + RAMP, 0.0)]
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        lines += [f"Vout o 0 PWL({text})", "Rout o 0 1k"]
    else:
        lines += pwl("out", "o", out_falls, out_rises)
    lines += [".control", "tran 5p 11.5n 0 5p", "let half = 0.9", "let vin = v(a)",
              f"let vout = v({out})"]
    lines += measurement_block() + [".endc", ".end", ""]
    return ngspice_deck.figures(tmp_path, lines, "dq_line")


def test_block_reads_the_deck_vectors():
    lines = measurement_block()
    assert any("trig vin" in line and "targ vout" in line for line in lines)


@pytest.mark.parametrize("rise_ps, fall_ps", [(4000.0, 4007.0), (4012.0, 4003.0)])
def test_known_delays_and_sign(tmp_path, rise_ps, fall_ps):
    figures = run(tmp_path, [rise_ps * PS] * EDGES, [fall_ps * PS] * EDGES)
    assert figures["rise_ps"] == pytest.approx(rise_ps, abs=0.02)
    assert figures["fall_ps"] == pytest.approx(fall_ps, abs=0.02)
    assert figures["rise_fall_ps"] == pytest.approx(rise_ps - fall_ps, abs=0.02)
    assert figures["spread_ps"] == pytest.approx(0.0, abs=0.02)


def test_mean_of_edges_three_to_five_and_spread_of_either_direction(tmp_path):
    # the first two edges of each direction are off and must not count
    rise = [3950, 3980, 4000, 4003, 4006, 4100, 4100, 4100]
    fall = [4060, 4030, 4010, 4011, 4012, 3900, 3900, 3900]
    figures = run(tmp_path, [r * PS for r in rise], [f * PS for f in fall])
    assert figures["rise_ps"] == pytest.approx(4003.0, abs=0.02)
    assert figures["fall_ps"] == pytest.approx(4011.0, abs=0.02)
    assert figures["rise_fall_ps"] == pytest.approx(-8.0, abs=0.02)
    assert figures["spread_ps"] == pytest.approx(6.0, abs=0.02)
    # the larger spread on the falling side this time
    figures = run(tmp_path, [f * PS for f in fall], [r * PS for r in rise])
    assert figures["rise_fall_ps"] == pytest.approx(8.0, abs=0.02)
    assert figures["spread_ps"] == pytest.approx(6.0, abs=0.02)
    fall = [4000, 4000, 4000, 4009, 4000, 4000, 4000, 4000]
    figures = run(tmp_path, [4000 * PS] * EDGES, [f * PS for f in fall])
    assert figures["spread_ps"] == pytest.approx(9.0, abs=0.02)


def test_lost_output_edge_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, [4000 * PS] * EDGES, [4005 * PS] * EDGES, drop=3)


def test_inverting_line_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, [4000 * PS] * EDGES, [4005 * PS] * EDGES, invert=True)


def test_missing_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, [4000 * PS] * EDGES, [4005 * PS] * EDGES, out="nothere")
