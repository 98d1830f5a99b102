import re

import numpy as np
import pytest

from outdrift import rxpair
from outdrift.corners import ROOT

PS = 1e-12
NS = 1e-9
# pad edges of the deck's pattern, first one rising
PAD_TIMES = np.array([2.8, 3.3, 3.8, 4.8, 5.8, 7.3, 8.8, 9.3, 9.8, 10.8]) * NS
DQ_DELAY = np.array([238, 241, 240, 236, 243, 239, 242, 237, 240, 244]) * PS
RAMP = 40 * PS
STOP = 12 * NS
VDD = 1.8
PAD_LOW, PAD_HIGH, VREF = 0.02, 0.26, 0.14


def corners(times, low, high):
    """PWL corners of a wave that starts low and crosses mid-swing at each of times, alternately."""
    points = [(0.0, low)]
    level = low
    for time in times:
        other = high if level == low else low
        points += [(time - RAMP / 2, level), (time + RAMP / 2, other)]
        level = other
    points.append((STOP, level))
    return np.array(points).T


def rise_fall(rise, fall):
    """Per-edge DQS-minus-DQ differences in ps whose means are rise and fall."""
    spread = np.array([-2.0, 2.0, 0.0, -1.0, 1.0])
    difference = np.empty(10)
    difference[0::2] = rise + spread
    difference[1::2] = fall - spread
    return difference * PS


def write_table(folder, dq_times, dqs_times, pad_times=PAD_TIMES, dqs_inverted=False):
    dqs_levels = (VDD, 0.0) if dqs_inverted else (0.0, VDD)
    waves = [corners(pad_times, PAD_LOW, PAD_HIGH), corners(dq_times, 0.0, VDD),
             corners(dqs_times, *dqs_levels)]
    # corners on the femtosecond grid, so that no two rows print the same time
    time = np.unique(np.round(np.concatenate([np.arange(0, STOP, 10 * PS), [STOP]]
                                             + [wave[0] for wave in waves]), 15))
    pad, dq, dqs = (np.interp(time, *wave) for wave in waves)
    vref = np.full_like(time, VREF)
    vdd = np.full_like(time, VDD)
    rows = "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                   for row in zip(time, pad, vref, dq, dqs, vdd))
    path = folder / rxpair.TABLE
    path.write_text("time v(pad_rx) v(vref) v(dq_p) v(dqs_p) v(vdd)\n" + rows)
    return path


def known_case(folder, rise, fall):
    dq = PAD_TIMES + DQ_DELAY
    return write_table(folder, dq, dq + rise_fall(rise, fall))


def measure(folder, edges=rxpair.PAD_EDGES):
    return rxpair.mismatch(rxpair.read(folder / rxpair.TABLE), edges)


# KNOWN ANSWERS
# The worst is the rise in one case and the fall in the other, of either sign.

@pytest.mark.parametrize("rise, fall, worst", [
    (12.0, -5.0, 12.0),
    (4.0, -9.0, 9.0),
    (-7.5, 3.0, 7.5),
    (2.0, 6.0, 6.0),
])
def test_known_mismatch(tmp_path, rise, fall, worst):
    known_case(tmp_path, rise, fall)
    figures = measure(tmp_path)
    assert figures["mismatch_rise_ps"] == pytest.approx(rise, abs=1e-3)
    assert figures["mismatch_fall_ps"] == pytest.approx(fall, abs=1e-3)
    assert figures["mismatch_ps"] == pytest.approx(worst, abs=1e-3)


def test_dqs_minus_dq(tmp_path):
    dqs = PAD_TIMES + DQ_DELAY
    write_table(tmp_path, dqs + rise_fall(12.0, -5.0), dqs)
    figures = measure(tmp_path)
    assert figures["mismatch_rise_ps"] == pytest.approx(-12.0, abs=1e-3)
    assert figures["mismatch_fall_ps"] == pytest.approx(5.0, abs=1e-3)


def test_equal_receivers_read_zero(tmp_path):
    known_case(tmp_path, 0.0, 0.0)
    assert measure(tmp_path)["mismatch_ps"] == pytest.approx(0.0, abs=1e-3)


# EDGES THAT DO NOT PAIR

def test_missing_last_edge(tmp_path):
    dq = PAD_TIMES + DQ_DELAY
    write_table(tmp_path, dq, dq[:-1])
    with pytest.raises(rxpair.PairError, match="9 output edges"):
        measure(tmp_path)


def test_missing_middle_edge(tmp_path):
    dq = PAD_TIMES + DQ_DELAY
    write_table(tmp_path, np.delete(dq, 4), dq)
    with pytest.raises(rxpair.PairError, match="dq: 9 output edges"):
        measure(tmp_path)


def test_extra_edges(tmp_path):
    dq = PAD_TIMES + DQ_DELAY
    glitch = np.sort(np.concatenate([dq, [4.3 * NS, 4.45 * NS]]))
    write_table(tmp_path, dq, glitch)
    with pytest.raises(rxpair.PairError, match="dqs: 12 output edges"):
        measure(tmp_path)


def test_output_late_beyond_pairing(tmp_path):
    dq = PAD_TIMES + DQ_DELAY
    write_table(tmp_path, dq, PAD_TIMES + 1.1 * NS)
    with pytest.raises(rxpair.PairError, match="dqs: output edge 1 comes 1100"):
        measure(tmp_path)


def test_output_before_its_pad_edge(tmp_path):
    dq = PAD_TIMES + DQ_DELAY
    write_table(tmp_path, PAD_TIMES - 30 * PS, dq)
    with pytest.raises(rxpair.PairError, match="dq: output edge 1 comes -30"):
        measure(tmp_path)


def test_output_inverted(tmp_path):
    dq = PAD_TIMES + DQ_DELAY
    write_table(tmp_path, dq, dq, dqs_inverted=True)
    with pytest.raises(rxpair.PairError, match="dqs: output edge 1 runs against"):
        measure(tmp_path)


def test_pad_edge_count(tmp_path):
    known_case(tmp_path, 12.0, -5.0)
    with pytest.raises(rxpair.PairError, match="pad: 10 edges"):
        measure(tmp_path, edges=12)


# GARBLED TABLES

def header_and_rows(tmp_path):
    path = known_case(tmp_path, 12.0, -5.0)
    return path, path.read_text().splitlines()


def test_unparsed_row(tmp_path):
    path, lines = header_and_rows(tmp_path)
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rxpair.PairError, match="unparsed row"):
        rxpair.read(path)


def test_short_row(tmp_path):
    path, lines = header_and_rows(tmp_path)
    lines[400] = " ".join(lines[400].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rxpair.PairError):
        rxpair.read(path)


def test_missing_column(tmp_path):
    path, lines = header_and_rows(tmp_path)
    lines[0] = lines[0].replace("v(dqs_p)", "v(dqs_n)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rxpair.PairError, match="no column v"):
        rxpair.read(path)


def test_not_finite(tmp_path):
    path, lines = header_and_rows(tmp_path)
    words = lines[400].split()
    words[3] = "nan"
    lines[400] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rxpair.PairError, match="not finite"):
        rxpair.read(path)


def test_time_not_rising(tmp_path):
    path, lines = header_and_rows(tmp_path)
    lines[400], lines[401] = lines[401], lines[400]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rxpair.PairError, match="time does not rise"):
        rxpair.read(path)


@pytest.mark.parametrize("text", ["", "time v(pad_rx) v(vref) v(dq_p) v(dqs_p) v(vdd)\n"],
                         ids=["empty", "header_only"])
def test_empty_table(tmp_path, text):
    (tmp_path / rxpair.TABLE).write_text(text)
    with pytest.raises(rxpair.PairError):
        rxpair.read(tmp_path / rxpair.TABLE)


# COMMAND

RUN_LOG = ("Note: Compatibility modes selected: hs a\n"
           "Maximum ngspice program size =  812.250 MB.\n"
           "Total analysis time (seconds) = 3.5\nSubckt and Param expansion time = 0.25\n"
           "Netlist parsing time = 0.25\n")


def test_main_prints_figures(tmp_path, capsys):
    known_case(tmp_path, 4.0, -9.0)
    (tmp_path / "run.log").write_text(RUN_LOG)
    assert rxpair.main([str(tmp_path)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert set(printed) == {"mismatch_rise_ps", "mismatch_fall_ps", "mismatch_ps", "cpu_s",
                            "peak_mb"}
    assert float(printed["cpu_s"]) == pytest.approx(4.0)
    assert float(printed["peak_mb"]) == pytest.approx(812.25)
    assert float(printed["mismatch_rise_ps"]) == pytest.approx(4.0, abs=1e-3)
    assert float(printed["mismatch_fall_ps"]) == pytest.approx(-9.0, abs=1e-3)
    assert float(printed["mismatch_ps"]) == pytest.approx(9.0, abs=1e-3)


@pytest.mark.parametrize("case", ["missing", "garbled", "unpaired", "no_log", "no_size",
                                  "no_mode"])
def test_main_fails_without_figures(tmp_path, capsys, case):
    if case not in ("no_log", "no_size", "no_mode"):
        (tmp_path / "run.log").write_text(RUN_LOG)
    if case == "no_size":
        known_case(tmp_path, 4.0, -9.0)
        (tmp_path / "run.log").write_text(RUN_LOG.replace("Maximum", "Current"))
    elif case == "no_mode":
        known_case(tmp_path, 4.0, -9.0)
        (tmp_path / "run.log").write_text(RUN_LOG.replace("modes selected: hs a",
                                                          "No compatibility mode selected!"))
    elif case == "no_log":
        known_case(tmp_path, 4.0, -9.0)
    elif case == "garbled":
        (tmp_path / rxpair.TABLE).write_text("time v(pad_rx)\n1 2\nnot a number\n")
    elif case == "unpaired":
        dq = PAD_TIMES + DQ_DELAY
        write_table(tmp_path, dq, dq[:-1])
    assert rxpair.main([str(tmp_path)]) == 1
    assert "mismatch" not in capsys.readouterr().out


# THE DECK

def deck_lines():
    text = (ROOT / "benches" / "rx_pair.sp").read_text()
    return [line.split("$")[0].split() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", "+"))]


def test_deck_writes_the_columns_read():
    tables = [words for words in deck_lines() if words[0] == "wrdata"]
    assert len(tables) == 1
    assert tables[0][1] == rxpair.TABLE
    assert set(tables[0][2:]) >= {rxpair.PAD, rxpair.VREF, rxpair.DQ, rxpair.DQS, rxpair.VDD}


def devices(lines, gate):
    """Transistors with this gate, as (model, sizes), and their drains."""
    found = []
    for words in lines:
        if words[0][0] in "Xx" and len(words) > 5 and words[2] == gate and "fet" in words[5]:
            sizes = dict(word.split("=") for word in words[6:])
            found.append((words[5], tuple(sorted(sizes.items()))))
    return sorted(found)


def sdl_body():
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "sdl.spice").read_text())
    body = re.search(r"^\.subckt sdl\b.*?\n(.*?)^\.ends sdl\b", text, re.M | re.S).group(1)
    return [line.split("$")[0].split() for line in body.splitlines()
            if line.strip() and not line.startswith("*")]


def test_deck_loads_outputs_with_the_sdl_input():
    body = sdl_body()
    on_input = [words for words in body if "in" in words[1:]]
    sdl_input = devices(body, "in")
    assert len(sdl_input) == 2 and len(on_input) == 2
    lines = deck_lines()
    for output in ("dq_p", "dqs_p"):
        assert devices(lines, output) == sdl_input
        wires = [words for words in lines if words[0][0] in "Cc" and output in words[1:3]]
        assert [words[3] for words in wires] == ["{route_rx_sdl}"]
