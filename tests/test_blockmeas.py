import re
import types

import numpy as np
import pytest

from outdrift import blockmeas, corners, lanedeck, spice
from outdrift.blockmeas import Backend, Line

UI = blockmeas.UI


# CODE PLACEMENT

def decision_time(line, codes, skew, backend, edge=False):
    """Where a sampler decides against the DQ eye, both at the sdl outputs, modulo one UI: the
    strobe leads by the tap and code difference less the skew, and reads lag earlier."""
    tap = line.taps[codes.sel_e if edge else codes.sel_d]
    fine = codes.fine_e if edge else codes.fine_d
    lag = backend.lag_e if edge else backend.lag_d
    return (tap + (fine - blockmeas.DQ_FINE) * line.step - skew - lag) % UI


def wrapped(moment):
    """Distance of a moment from the nearest whole UI."""
    return min(moment % UI, UI - moment % UI)


def test_backend_lags():
    backend = Backend(300e-12, 310e-12, 400e-12, 20e-12, 25e-12)
    assert backend.lag_d == pytest.approx(80e-12)
    assert backend.lag_e == pytest.approx(65e-12)
    assert Backend(450e-12, 0, 400e-12, 20e-12, 0).lag_d == pytest.approx(430e-12)


def test_place_centres_data_and_edge_clocks():
    line = Line(5e-12, 1.6e-9, [tap * 60e-12 for tap in range(8)])
    backend = Backend(300e-12, 300e-12, 400e-12, 20e-12, 20e-12)
    codes = blockmeas.place(line, backend, 70e-12)
    # 32 + (70 + 80 + 250) / 5 = 112; 12, one UI of 100 codes lower, leaves no room to track below
    assert (codes.sel_d, codes.fine_d, codes.fine_m) == (0, 112, 212)
    # the edge clocks half a UI after the data clocks, not before
    assert (codes.sel_e, codes.fine_e) == (0, 162)
    assert decision_time(line, codes, 70e-12, backend) == pytest.approx(UI / 2, abs=2.5e-12)
    assert wrapped(decision_time(line, codes, 70e-12, backend, edge=True)) == pytest.approx(
        0.0, abs=2.5e-12)
    # the skew the other way and a step twice as large move the codes
    other = blockmeas.place(line, backend, -70e-12)
    assert (other.fine_d, other.fine_e) == (84, 134)
    assert decision_time(line, other, -70e-12, backend) == pytest.approx(UI / 2, abs=2.5e-12)
    double = blockmeas.place(Line(10e-12, 1.6e-9, line.taps), backend, 70e-12)
    # 32 + 400 / 10 = 72 less one UI of 50 codes: 22 is the lowest with room below
    assert (double.fine_d, double.fine_m) == (22, 72)


def test_place_takes_a_tap_to_keep_the_master_in_range():
    # 200 codes a UI leave data codes 0..55; taps 0, 1 and 2 would need 192, 132 and 72
    line = Line(2.5e-12, 1.0e-9, [0.0, 150e-12, 300e-12, 450e-12, 600e-12, 750e-12, 900e-12,
                                  1050e-12])
    backend = Backend(0.0, 0.0, 80e-12, 0.0, 0.0)
    codes = blockmeas.place(line, backend, 70e-12)
    assert (codes.sel_d, codes.fine_d, codes.fine_m) == (3, 12, 212)
    assert (codes.sel_e, codes.fine_e) == (3, 112)
    assert decision_time(line, codes, 70e-12, backend) == pytest.approx(UI / 2, abs=1.5e-12)


def test_place_edge_follows_data_by_half_a_ui_with_its_lag():
    line = Line(5e-12, 1.6e-9, [tap * 60e-12 for tap in range(8)])
    for lag_e, fine_e in ((110e-12, 168), (50e-12, 156)):
        backend = Backend(300e-12, 300e-12 - (lag_e - 80e-12), 400e-12, 20e-12, 20e-12)
        codes = blockmeas.place(line, backend, 70e-12)
        assert codes.fine_d == 112 and codes.fine_e == fine_e
        assert wrapped(decision_time(line, codes, 70e-12, backend, edge=True)) == pytest.approx(
            0.0, abs=2.5e-12)


def test_place_caps_the_master_when_no_tap_fits():
    # 250 codes a UI: the master cannot sit a UI above any data code, so it is capped
    line = Line(2e-12, 1.0e-9, [tap * 100e-12 for tap in range(8)])
    backend = Backend(0.0, 0.0, 80e-12, 0.0, 0.0)
    codes = blockmeas.place(line, backend, 70e-12)
    assert (codes.sel_d, codes.fine_d, codes.sel_e, codes.fine_e, codes.fine_m) == (0, 232, 3, 207, 255)
    assert decision_time(line, codes, 70e-12, backend) == pytest.approx(UI / 2, abs=1e-12)


def test_place_fails_when_no_code_reaches_the_centre():
    # 333 codes a UI and taps 20 ps apart: the data centre lies beyond code 255 at every tap
    line = Line(1.5e-12, 1.0e-9, [tap * 20e-12 for tap in range(8)])
    with pytest.raises(spice.SimulationError):
        blockmeas.place(line, Backend(0.0, 0.0, 80e-12, 0.0, 0.0), 70e-12)


# DELAY LINE

def test_sdl_from_delays_step_and_taps():
    taps = [0, 130, 325, 455, 650, 780, 975, 1105]
    data = [1657e-12 + tap * 1e-12 + sign * 6e-12 for tap in taps for sign in (1, -1)]
    full = [1657e-12 + 255 * 4.7e-12 + sign * 9e-12 for _ in taps for sign in (-1, 1)]
    line = blockmeas.sdl_from_delays(data, full)
    assert line.step == pytest.approx(4.7e-12, rel=1e-6)
    assert line.delay_zero == pytest.approx(1657e-12)
    assert np.array(line.taps) == pytest.approx(np.array(taps) * 1e-12, abs=1e-16)
    assert line.per_ui() == pytest.approx(500 / 4.7)
    with pytest.raises(spice.SimulationError):
        blockmeas.sdl_from_delays(data[:-2], full[:-2])
    with pytest.raises(spice.SimulationError):
        blockmeas.sdl_from_delays(data[2:4] + data[:2] + data[4:], full)
    with pytest.raises(spice.SimulationError):
        blockmeas.sdl_from_delays(data, [1000e-12] * len(full))


def test_ordered_delays_pairs_edges_by_rank():
    time = np.arange(0, 40e-9, 2e-12)
    rises = [4e-9, 11e-9, 18e-9]

    def wave(rise_delay, fall_delay, width=1e-9, dropped=()):
        volts = np.zeros_like(time)
        for index, rise in enumerate(rises):
            if index not in dropped:
                volts[(time >= rise + rise_delay) & (time < rise + width + fall_delay)] = 1.8
        return volts
    source = wave(0, 0)
    # delays longer than the pulse and than the pulse period: edges overlap in the line
    delays = blockmeas.ordered_delays(time, source, wave(7.5e-9, 7.3e-9), 0.9)
    assert delays == pytest.approx([7.5e-9, 7.3e-9] * 3, abs=3e-12)
    delays = blockmeas.ordered_delays(time, source, wave(2.0e-9, 3.0e-9), 0.9, skip=2)
    assert delays == pytest.approx([2.0e-9, 3.0e-9] * 2, abs=3e-12)
    # a lost pulse, an inverted output, no output and an output ahead of its input all fail
    with pytest.raises(spice.SimulationError):
        blockmeas.ordered_delays(time, source, wave(2e-9, 2e-9, dropped=(1,)), 0.9)
    with pytest.raises(spice.SimulationError):
        blockmeas.ordered_delays(time, source, 1.8 - wave(2e-9, 2e-9), 0.9)
    with pytest.raises(spice.SimulationError):
        blockmeas.ordered_delays(time, source, np.zeros_like(time), 0.9)
    with pytest.raises(spice.SimulationError):
        blockmeas.ordered_delays(time, source, wave(-0.5e-9, -0.5e-9), 0.9)


def test_sdl_deck_steps_the_tap_while_the_chain_rests():
    changes = np.array([5e-9, 9e-9])
    wave = blockmeas.steps([0, 1, 1], changes, "1.8")
    assert wave == "PWL(0.0000e+00 0 5.0000e-09 0 5.0400e-09 1.8)"
    with pytest.raises(spice.SimulationError):
        blockmeas.steps([0, 1], changes, "1.8")
    deck = blockmeas.sdl_deck(fake_setting())
    source = re.search(r"^Vclk clk_in_src 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    times = np.array([float(value) for value in source[0::2]])
    levels = source[1::2]
    rises = times[1:][(np.array(levels[1:]) == "{vdd}") & (np.array(levels[:-1]) == "0")]
    falls = times[1:][(np.array(levels[1:]) == "0") & (np.array(levels[:-1]) == "{vdd}")]
    assert len(rises) == len(falls) == 1 + blockmeas.TAPS
    select = re.search(r"^Vseld2 seld2_src 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    # tap 4 on from the fifth measured pulse: the select bit rises in the rest before it
    change = float(select[2])
    assert falls[4] - blockmeas.EDGE + blockmeas.SDL_SELECT == pytest.approx(change)
    assert falls[4] < change < rises[5] - 1e-9


# PHASE GENERATOR AND SAMPLERS

def drifting_data(count=104, drift=5e-12):
    return 4.1e-9 + np.arange(count) * (UI + drift)


def decisions(lag, data_edges, inverted=False):
    clocks = 3e-9 + np.arange(200) * UI
    levels = np.searchsorted(data_edges, clocks - lag) % 2
    return clocks, (1 - levels) if inverted else levels


def test_decision_lag_known_answers():
    data = drifting_data()
    for lag in (330e-12, 170e-12, 610e-12):
        clocks, bits = decisions(lag, data)
        assert blockmeas.decision_lag(clocks, bits, data, 0, near=350e-12) == pytest.approx(
            lag, abs=3e-12)
    # an inverted sampler reads as a lag one data bit away
    clocks, bits = decisions(330e-12, data, inverted=True)
    found = blockmeas.decision_lag(clocks, bits, data, 0, near=350e-12)
    assert abs(abs(found - 330e-12) - UI) < 10e-12


def test_decision_lag_garbled_or_short_input_fails():
    data = drifting_data()
    clocks, _ = decisions(330e-12, data)
    noise = np.random.default_rng(7).integers(0, 2, len(clocks))
    with pytest.raises(spice.SimulationError):
        blockmeas.decision_lag(clocks, noise, data, 0, near=350e-12)
    with pytest.raises(spice.SimulationError):
        blockmeas.decision_lag(clocks[:10], noise[:10], data, 0, near=350e-12)
    with pytest.raises(spice.SimulationError):
        blockmeas.decision_lag(clocks, noise[:-1], data, 0, near=350e-12)


def test_paired_and_circular_delays():
    inputs = 4e-9 + np.arange(50) * (UI + 5e-12)
    assert blockmeas.paired_delay(inputs, inputs + 700e-12) == pytest.approx(700e-12)
    assert blockmeas.paired_delay(inputs, np.concatenate(([1e-9], inputs + 120e-12))) == \
        pytest.approx(120e-12)
    with pytest.raises(spice.SimulationError):
        blockmeas.paired_delay(inputs, inputs[:10])
    clocks = 2e-9 + np.arange(40) * UI
    assert blockmeas.circular_delay(clocks, clocks + 620e-12) == pytest.approx(120e-12)
    assert blockmeas.circular_delay(clocks + 620e-12, clocks) == pytest.approx(380e-12)
    with pytest.raises(spice.SimulationError):
        blockmeas.circular_delay(clocks[:2], clocks[:2])


# ROUTES OF THE BLOCK MEASUREMENTS

def fake_setting():
    cells = "".join(path.read_text() for path in sorted((corners.ROOT / "cells").glob("*.spice")))
    return types.SimpleNamespace(cells=cells, preamble=lambda title: f"{title}\n",
                                 has_port=lambda cell, port: port in spice.ports(cells, cell))


def route_loads(deck):
    return dict(re.findall(r"^Cw_\S+ (\S+) 0 \{(route_\w+)\}$", deck, re.M))


def test_sdl_deck_loads_its_routes_and_rests_the_master():
    setting = fake_setting()
    deck = blockmeas.sdl_deck(setting)
    loads = route_loads(deck)
    assert loads["clk"] == "route_rx_sdl"
    assert loads["outd"] == loads["oute"] == "route_sdl_pg"
    for port in ("mpd", "mpd_r", "mpd_f"):
        if setting.has_port("sdl", port):
            assert loads[port] == "route_logic"
    assert not re.search(r"^C\w* \S+ 0 \d+f$", deck, re.M)
    table = lanedeck.sdl_ports(lanedeck.Codes(), enabled="de")
    assert (table["en_d"], table["en_e"], table["en_m"]) == ("code_hi", "code_hi", "code_lo")


def test_backend_deck_loads_its_routes():
    deck = blockmeas.backend_deck(fake_setting())
    loads = route_loads(deck)
    for name in ("ckd", "cke", "dqin"):
        assert loads[name] == "route_sdl_pg"
    assert loads["dq"] == loads["dqb"] == "route_dq_smp"
    assert all(loads[name] == "route_clock" for name in blockmeas._phases())
    assert all(loads[f"s{index}"] == "route_logic" for index in range(8))
    assert loads["rclk"] == "route_logic"
    assert not re.search(r"^C\w* (?!sb\d)\S+ 0 \d+f$", deck, re.M)


def test_block_decks_take_their_route_loads_from_the_table():
    table = (corners.ROOT / "benches" / "lib" / "routes.spice").read_text()
    known = set(re.findall(r"^\.param (route_\w+)=", table, re.M))
    for name in ("rx", "phgen", "dqpath"):
        deck = (corners.ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
        assert ".include $ROOT/benches/lib/routes.spice" in deck, name
        used = set(re.findall(r"\{(route_\w+)\}", deck))
        assert used and used <= known, name
        # route nodes: receiver outputs, sdl outputs, dq/dqb, clocks, sampler outputs, rclk
        literal = re.findall(r"^Cw_(\S+) \S+ 0 \d+f", deck, re.M)
        assert not [node for node in literal if re.fullmatch(
            r"(outp|outn|acp|acn|dqs?_rx[pn]|dq_dly(_e)?|ckd|cke|dqin|dqb?|ck[de]\d|s?q\d|rclk)",
            node)], name
