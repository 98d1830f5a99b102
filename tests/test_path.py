import re

import numpy as np
import pytest

from outdrift import eye, path

UI = path.UI


def nrz(bits, rise_delay, fall_delay, edge=60e-12, step=2e-12, high=1.0, tail=4e-9):
    """Bits from k * UI with rising edges late by rise_delay and falling ones by fall_delay."""
    bits = np.asarray(bits)
    time = np.arange(0.0, len(bits) * UI + tail, step)
    volts = np.full_like(time, float(bits[0]))
    for k in range(1, len(bits)):
        change = bits[k] - bits[k - 1]
        if change:
            centre = k * UI + (rise_delay if change > 0 else fall_delay)
            volts += change * np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
    return time, volts * high


def clock(high_time, low_time, count=30, edge=40e-12, step=2e-12, delay=0.3e-9):
    time = np.arange(0.0, count * (high_time + low_time) + 2e-9, step)
    volts = np.zeros_like(time)
    moment = delay
    for _ in range(count):
        volts += np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
        volts -= np.clip((time - moment - high_time) / edge + 0.5, 0.0, 1.0)
        moment += high_time + low_time
    return time, volts


def measure_wave(time, volts, bits):
    times, directions = eye.edges(time, volts, 0.5)
    return path.align(times, directions, bits, UI, 0.0, path.FIRST_DATA, time[-1])


# DQ POINTS

def test_known_rise_and_fall_delays():
    bits = path.stream()
    time, volts = nrz(bits, 1.63e-9, 1.61e-9)
    delays, signs, latency = measure_wave(time, volts, bits)
    assert latency == 3
    assert path.pulse_width_distortion(delays, signs) == pytest.approx(20e-12, abs=0.3e-12)
    assert path.spread(delays) == pytest.approx(20e-12, abs=0.3e-12)
    assert len(delays) == np.count_nonzero(np.diff(bits[path.FIRST_DATA - 1:]))
    width = path.eye_width(time, volts, bits, UI, 0.0, delays.mean(), 0.5, path.FIRST_DATA - 2,
                           len(bits))
    assert width == pytest.approx(UI - 20e-12, abs=3e-12)


def test_swapped_edges_change_the_sign():
    bits = path.stream()
    time, volts = nrz(bits, 0.41e-9, 0.43e-9)
    delays, signs, latency = measure_wave(time, volts, bits)
    assert latency == 0
    assert path.pulse_width_distortion(delays, signs) == pytest.approx(-20e-12, abs=0.3e-12)


def test_data_dependent_delay_narrows_the_eye():
    bits = path.stream()
    time, volts = nrz(bits, 0.4e-9, 0.4e-9)
    # a rising edge after a long run of zeros comes 60 ps late
    index, signs = path.transitions(bits, 1)
    for k, sign in zip(index, signs):
        if sign > 0 and k >= 4 and not bits[k - 4:k].any():
            time_late = time - 60e-12
            volts = np.where((time > k * UI) & (time < k * UI + 0.8e-9),
                             np.interp(time_late, time, volts), volts)
    delays, signs, _ = measure_wave(time, volts, bits)
    assert path.spread(delays) == pytest.approx(60e-12, abs=1e-12)
    assert path.spread(delays[signs < 0]) == pytest.approx(0.0, abs=1e-12)
    width = path.eye_width(time, volts, bits, UI, 0.0, delays.mean(), 0.5, path.FIRST_DATA - 2,
                           len(bits))
    assert width == pytest.approx(UI - 60e-12, abs=3e-12)


def test_missing_edge_fails():
    bits = path.stream()
    time, volts = nrz(bits, 0.4e-9, 0.4e-9)
    index, _ = path.transitions(bits, path.FIRST_DATA)
    k = index[len(index) // 2]
    # the level never changes for one bit boundary: one crossing is lost
    volts = np.where((time > k * UI + 0.3e-9) & (time < (k + 1) * UI + 0.3e-9),
                     float(bits[k - 1]), volts)
    with pytest.raises(ValueError):
        measure_wave(time, volts, bits)


def test_glitch_fails():
    bits = path.stream()
    time, volts = nrz(bits, 0.4e-9, 0.4e-9)
    middle = 40 * UI + 0.4e-9 + UI / 2
    level = volts[np.searchsorted(time, middle)]
    volts = np.where(np.abs(time - middle) < 20e-12, 1.0 - level, volts)
    with pytest.raises(ValueError):
        measure_wave(time, volts, bits)


def test_flat_wave_fails():
    bits = path.stream()
    time = np.arange(0.0, 80e-9, 2e-12)
    with pytest.raises(ValueError):
        measure_wave(time, np.zeros_like(time), bits)


def test_one_direction_only_fails():
    with pytest.raises(ValueError):
        path.pulse_width_distortion([1e-12, 2e-12, 3e-12], [1, 1, 1])


# STROBE

def test_duty_error_known_answer_and_sign():
    time, volts = clock(520e-12, 480e-12)
    assert path.duty_error(time, volts, 0.5, 2e-9) == pytest.approx(20e-12, abs=0.3e-12)
    time, volts = clock(480e-12, 520e-12)
    assert path.duty_error(time, volts, 0.5, 2e-9) == pytest.approx(-20e-12, abs=0.3e-12)


def test_duty_error_needs_edges():
    time, volts = clock(500e-12, 500e-12, count=3)
    with pytest.raises(ValueError):
        path.duty_error(time, volts, 0.5, 2e-9)


def test_quadrature_error_picks_the_worst_spacing():
    time = np.arange(0.0, 30e-9, 2e-12)
    waves = {}
    offsets = (0.0, 500e-12, 1030e-12, 1500e-12)
    for name, offset in zip(path.PHASES, offsets):
        _, volts = clock(1e-9, 1e-9, count=7, delay=offset + 0.3e-9)
        waves[name] = np.interp(time, _, volts, right=0.0)
    assert path.quadrature_error(time, waves, 0.5, 1e-9) == pytest.approx(30e-12, abs=0.5e-12)
    waves["ckd1"], waves["ckd2"] = waves["ckd2"], waves["ckd1"]
    # phases out of order still give spacings, now the 530 ps gap comes first
    assert path.quadrature_error(time, waves, 0.5, 1e-9) == pytest.approx(30e-12, abs=0.5e-12)


# TABLE AND DECK

def write_table(file, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = " ".join(f"v({name})" if name != "time" else name for name in names)
    np.savetxt(file, rows, header=header, comments="")


def test_measure_on_a_known_table(tmp_path):
    bits = path.stream()
    vdd = 1.8
    time, data = nrz(bits, 1.3e-9, 1.3e-9, high=vdd)
    _, skewed = nrz(bits, 1.32e-9, 1.3e-9, high=vdd)
    _, strobe = clock(510e-12, 490e-12, count=80, delay=2e-9)
    strobe = np.interp(time, _, strobe, right=0.0) * vdd
    columns = {"time": time, "dq_pad_rx": data * 0.3 / vdd, "vref": np.full_like(time, 0.15),
               "dq_rxp": data, "dq_dly": skewed, "dq": skewed, "dqb": vdd - skewed,
               "dqs_pad_rx": strobe * 0.3 / vdd, "dqs_rxp": strobe, "ckd": strobe, "cke": strobe,
               "xpg.ck_d": strobe, "xpg.ckb_d": vdd - strobe, "xpg.ck_e": strobe,
               "xpg.ckb_e": vdd - strobe}
    for index, name in enumerate(path.PHASES):
        _, phase = clock(1e-9, 1e-9, count=20, delay=3e-9 + index * UI)
        columns[name] = np.interp(time, _, phase, right=0.0) * vdd
    table = tmp_path / "dqpath.txt"
    write_table(table, columns)
    figures = path.measure(table, vdd)
    assert figures["rx_pwd_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["sdl_added_pwd_ps"] == pytest.approx(20.0, abs=0.3)
    assert figures["samplers_added_pwd_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["samplers_eye_ui"] == pytest.approx(0.96, abs=0.006)
    assert figures["div_d_duty_ps"] == pytest.approx(10.0, abs=0.3)
    assert figures["quad_path_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["samplers_bits"] >= 127
    columns.pop("dq_dly")
    write_table(table, columns)
    with pytest.raises(ValueError):
        path.measure(table, vdd)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "dqpath.txt"
    table.write_text("time v(dq)\n0 0.1\n1e-12 nan?\n")
    with pytest.raises(ValueError):
        path.measure(table, 1.8)


def test_deck_pattern_matches_the_stream():
    text = re.sub(r"\n\+", " ", path.DECK.read_text())
    source = re.search(r"^Vdq dq_src 0 PWL\(([^)]*)\)", text, re.M).group(1).split()
    times = np.array([float(word.rstrip("p")) * 1e-12 for word in source[0::2]])
    levels = np.array([0.0 if word == "0" else 1.0 for word in source[1::2]])
    centres = (np.arange(len(path.stream())) + 0.5) * UI
    assert np.array_equal(np.interp(centres, times, levels), path.stream())
    strobe = re.search(r"^Vdqs dqs_src 0 PULSE\(([^)]*)\)", text, re.M).group(1).split()
    start = float(strobe[2].rstrip("p")) * 1e-12 + float(strobe[3].rstrip("p")) * 1e-12 / 2
    assert start == pytest.approx(path.STROBE_START)
    assert "num_threads=1" in text and ".option klu" in text


# DELAY LINE INSTANCES

CASES = path.ROOT / "tests" / "cases"
DQ_LINE = (".subckt sdl_dq in sel0 sel1 sel2 en out vdd vss "
           + " ".join(f"f{unit}" for unit in range(1, 256)) + "\n.ends sdl_dq\n")


def instance_nodes(text, label):
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.startswith(label + " "))
    return line.split()[1:-1]


def test_sdl_instances_connect_by_name():
    netlist = (CASES / "sdl_ports_enables.spice").read_text() + DQ_LINE
    text = path.sdl_instances(netlist)
    ports = path.spice.ports(netlist, "sdl")
    assert ports[7:14] == ["en_d", "en_e", "en_m", "outd", "oute", "mpd_r", "mpd_f"]
    assert path.spice.ports((path.ROOT / "cells" / "sdl.spice").read_text(), "sdl") == ports
    dq_ports = path.spice.ports(netlist, "sdl_dq")
    assert path.spice.ports((path.ROOT / "cells" / "sdl_dq.spice").read_text(),
                            "sdl_dq") == dq_ports
    dq = dict(zip(dq_ports, instance_nodes(text, "Xsdl_dq")))
    dqs = dict(zip(ports, instance_nodes(text, "Xsdl_dqs")))
    joined = re.sub(r"\n\+", " ", text)
    cells = {line.split()[0]: line.split()[-1] for line in joined.splitlines()
             if line.startswith("Xsdl")}
    assert cells == {"Xsdl_dq": "sdl_dq", "Xsdl_dqs": "sdl"}
    assert dq["in"] == "dq_rxp" and dq["out"] == "dq_dly"
    assert dqs["in"] == "dqs_rxp" and dqs["outd"] == "ckd" and dqs["oute"] == "cke"
    assert dq["vss"] == "0" and dq["vdd"] == "vdd"
    on = [port for port, node in dq.items() if node == "code_hi"]
    assert path.DQ_CODE == 64
    assert sorted(on) == sorted(["en"] + [f"f{unit}" for unit in range(1, 65)])
    assert dq["f65"] == "code_lo" and dq["sel0"] == "code_lo"
    assert dqs["en_d"] == dqs["en_e"] == dqs["en_m"] == "code_hi"
    assert dqs["fd200"] == "sfd200" and dqs["fe7"] == "sfe7"
    assert dqs["fm255"] == "code_lo" and dqs["mpd_f"] == "dqs_mpd_f"
    for node in ("dqs_mpd_r", "dqs_mpd_f"):
        assert f"Cw_{node} {node} 0" in text


def test_sdl_instances_without_dq_line_fail():
    with pytest.raises(path.SimulationError):
        path.sdl_instances((CASES / "sdl_ports_enables.spice").read_text())
    with pytest.raises(path.SimulationError):
        path.sdl_instances((CASES / "sdl_ports_enables.spice").read_text()
                           + DQ_LINE.replace(" en ", " "))


def test_sdl_instances_unknown_port_fails():
    netlist = (CASES / "sdl_ports_enables.spice").read_text().replace(" mpd_r ", " lock ")
    netlist += DQ_LINE
    with pytest.raises(path.SimulationError):
        path.sdl_instances(netlist)


def test_sdl_instances_without_enables_fail():
    # the port list before the section enables: one detector, no enables
    netlist = (CASES / "sdl_ports_enables.spice").read_text()
    netlist = netlist.replace(" en_d en_e en_m", "").replace(" mpd_r mpd_f", " mpd") + DQ_LINE
    with pytest.raises(path.SimulationError):
        path.sdl_instances(netlist)


def test_sdl_instances_missing_cell_fails():
    with pytest.raises(path.SimulationError):
        path.sdl_instances(".subckt rx in vref outp outn vdd vss\n.ends\n")
