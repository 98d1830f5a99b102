"""The reach figures of benches/blocks/sdl.sp, run in ngspice on vectors with known answers."""

from pathlib import Path

import pytest

import ngspice_deck

DECK = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "sdl.sp"
PS = 1e-12


def reach_block():
    """The deck's REACH section, from its heading to the first blank line."""
    lines = DECK.read_text().splitlines()
    start = lines.index("* REACH")
    block = []
    for line in lines[start:]:
        if not line.strip():
            break
        block.append(line)
    return block


def values(name, numbers):
    # Parenthesised, since ngspice reads "1e-12 -3e-12" as one difference
    return f"compose {name} values " + " ".join(f"({number!r})" for number in numbers)


def run(tmp_path, vectors, step_mean=2.5):
    lines = ["reach figures", "V1 a 0 1", "R1 a 0 1", ".control", "op", values("step_mean", [step_mean])]
    lines += [values(name, numbers) for name, numbers in vectors.items()]
    lines += reach_block() + [".endc", ".end", ""]
    return ngspice_deck.figures(tmp_path, lines, "reach")


def taps(steps, start=2000.0):
    delays = [start]
    for step in steps:
        delays.append(delays[-1] + step)
    return [delay * PS for delay in delays]


EVEN = [100.0] * 7
ONE_LONG = [100.0, 100.0, 150.0, 100.0, 100.0, 100.0, 100.0]
MASTER = [0.0, 1 * PS, -3 * PS, 2 * PS, 0.0, 0.0, 0.0, 0.0]


def test_known_window_step_and_ratio(tmp_path):
    figures = run(tmp_path, {"tap_r": taps(ONE_LONG), "tap_f": taps(EVEN),
                             "mr": MASTER, "mf": MASTER})
    assert figures["codes_per_ui"] == pytest.approx(200.0)
    assert figures["reach_window_codes"] == pytest.approx(27.0)
    assert figures["coarse_step_max_ps"] == pytest.approx(150.0)
    assert figures["coarse_step_codes"] == pytest.approx(60.0)
    assert figures["reach_ratio"] == pytest.approx(0.45)
    assert figures["tap0_c0_ps"] == pytest.approx(2000.0)
    assert figures["tap7_c0_ps"] == pytest.approx((2750.0 + 2700.0) / 2)
    assert figures["tap_rise_fall_max_ps"] == pytest.approx(50.0)


def test_longest_step_on_either_edge(tmp_path):
    figures = run(tmp_path, {"tap_r": taps(EVEN), "tap_f": taps(ONE_LONG),
                             "mr": MASTER, "mf": MASTER})
    assert figures["coarse_step_max_ps"] == pytest.approx(150.0)
    assert figures["tap_rise_fall_max_ps"] == pytest.approx(50.0)


def test_window_follows_the_step(tmp_path):
    figures = run(tmp_path, {"tap_r": taps(EVEN), "tap_f": taps(EVEN),
                             "mr": MASTER, "mf": MASTER}, step_mean=5.0)
    assert figures["codes_per_ui"] == pytest.approx(100.0)
    assert figures["reach_window_codes"] == pytest.approx(127.0)
    assert figures["coarse_step_codes"] == pytest.approx(20.0)
    assert figures["reach_ratio"] == pytest.approx(6.35)


def test_master_minus_data_keeps_the_sign_of_the_largest(tmp_path):
    flipped = [-value for value in MASTER]
    figures = run(tmp_path, {"tap_r": taps(EVEN), "tap_f": taps(EVEN),
                             "mr": MASTER, "mf": flipped})
    assert figures["master_minus_data_rise_ps"] == pytest.approx(-3.0)
    assert figures["master_minus_data_fall_ps"] == pytest.approx(3.0)


def test_missing_taps_fail(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, {"tap_r": taps(EVEN), "mr": MASTER, "mf": MASTER})


def test_missing_block_fails():
    lines = DECK.read_text().splitlines()
    assert "* REACH" in lines
    assert any(line.startswith("echo \"reach_ratio") for line in reach_block())


def test_short_tap_vector_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, {"tap_r": taps(EVEN), "tap_f": taps(EVEN)[:7], "mr": MASTER, "mf": MASTER})
