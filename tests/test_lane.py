import re
import types

import numpy as np
import pytest

from outdrift import corners, eye, lane, lanedeck, prbs, spice

UI = lanedeck.UI


# DECK PIECES

def test_burst_format():
    data = prbs.prbs7(16)
    dq, dqs = lanedeck.burst(data)
    dq_bits = [bit for byte in dq for bit in byte]
    dqs_bits = [bit for byte in dqs for bit in byte]
    idle = 8 * lanedeck.IDLE_BYTES
    first = idle + lanedeck.PREAMBLE_EDGES
    assert len(dq_bits) == len(dqs_bits) and len(dq_bits) % 8 == 0
    assert dqs_bits[:idle] == [0] * idle and dq_bits[:first] == [0] * first
    assert dqs_bits[idle:idle + 2] == [1, 0]
    assert dq_bits[first:first + 16] == list(data)
    assert all(bit == 0 for bit in dq_bits[first + 16:])
    edges = sum(1 for a, b in zip([0] + dqs_bits, dqs_bits + [0]) if a != b)
    assert edges == lanedeck.PREAMBLE_EDGES + 16 + lanedeck.POSTAMBLE_EDGES
    # the postamble's last edge ends the strobe, and the last byte is idle
    last = max(index for index, bit in enumerate(dqs_bits) if bit)
    assert last + 2 == first + 16 + lanedeck.POSTAMBLE_EDGES
    assert dq[-1] == dqs[-1] == [0] * 8
    assert lanedeck.burst_end(dqs) == pytest.approx(
        lanedeck.FIRST_EDGE + lanedeck.LAUNCH + (len(dqs) - 1) * lanedeck.BYTE)
    with pytest.raises(spice.SimulationError):
        lanedeck.burst(data[:12])


def test_reset_released_between_power_up_pulse_and_preamble():
    # the stray power-up byte leaves the transmit pad by FIRST_EDGE + 3.5 ns
    pulse_end = lanedeck.FIRST_EDGE + 3.5e-9
    for strobe_delay in (1e-9, 4e-9):
        release = lanedeck.reset_release(strobe_delay)
        arrival = lanedeck.preamble_at_pad() + lanedeck.RX_PATH + strobe_delay
        assert pulse_end + lanedeck.RX_PATH + strobe_delay + 1e-9 < release < arrival - 1e-9
    assert lanedeck.reset_release(4e-9) - lanedeck.reset_release(1e-9) == pytest.approx(3e-9)


def test_pwl_switches_at_byte_edges():
    wave = lanedeck.pwl([0, 1, 1, 0], 1e-9, 4e-9, "1.8")
    numbers = wave[4:-1].split()
    times = [float(value) for value in numbers[0::2]]
    assert times == pytest.approx([0, 5e-9, 5e-9 + lanedeck.EDGE, 13e-9, 13e-9 + lanedeck.EDGE])
    assert numbers[1::2] == ["0", "0", "1.8", "1.8", "0"]


def test_instance_needs_every_port():
    netlist = ".subckt blk a b\n+ c vdd\n.ends\n"
    assert spice.ports(netlist, "blk") == ["a", "b", "c", "vdd"]
    line = spice.instance("1", "blk", netlist, {"a": "n1", "b": "n2", "c": "n3", "vdd": "v",
                                                "extra": "unused"})
    assert line.split() == ["X1", "n1", "n2", "n3", "v", "blk"]
    with pytest.raises(spice.SimulationError):
        spice.instance("1", "blk", netlist, {"a": "n1"})
    with pytest.raises(spice.SimulationError):
        spice.ports(netlist, "other")


def test_sdl_ports_thermometer_and_master():
    table = lanedeck.sdl_ports(lanedeck.Codes(5, 3, 2, 200, 103))
    assert [table[f"seld{bit}"] for bit in range(3)] == ["code_hi", "code_lo", "code_hi"]
    assert [table[f"sele{bit}"] for bit in range(3)] == ["code_lo", "code_hi", "code_lo"]
    assert table["fd3"] == "code_hi" and table["fd4"] == "code_lo"
    assert table["fe200"] == "code_hi" and table["fe201"] == "code_lo"
    assert table["fm103"] == "code_hi" and table["fm104"] == "code_lo"
    parked = lanedeck.sdl_ports(lanedeck.Codes(0, 128, 0, 200, 0), parked_edge=True)
    assert all(parked[f"fe{unit}"] == "code_lo" and parked[f"fm{unit}"] == "code_lo"
               for unit in range(1, 256))
    with pytest.raises(spice.SimulationError):
        lanedeck.Codes(0, 10, 0, 10, 256).check()
    with pytest.raises(spice.SimulationError):
        lanedeck.Codes(8, 10, 0, 10, 0).check()


def test_route_and_inverter_load_use_the_table():
    assert lanedeck.route("ckd", "route_sdl_pg") == "Cw_ckd ckd 0 {route_sdl_pg}\n"
    load = lanedeck.inverter_load("dq_rxn", "route_rx_sdl")
    assert "Cw_dq_rxn dq_rxn 0 {route_rx_sdl}" in load and "20f" not in load
    with pytest.raises(spice.SimulationError):
        lanedeck.route("ckd", "route_ckd")


def test_route_table_gives_each_route_once():
    table = (corners.ROOT / "benches" / "lib" / "routes.spice").read_text()
    lanedeck.check_routes(table)
    with pytest.raises(spice.SimulationError):
        lanedeck.check_routes(table.replace(".param route_clock", "* .param route_clock"))
    with pytest.raises(spice.SimulationError):
        lanedeck.check_routes(table + ".param route_logic=14f\n")


def lane_text(cells):
    setting = types.SimpleNamespace(cells=cells, preamble=lambda title: f"{title}\n",
                                    has_port=lambda cell, port: port in spice.ports(cells, cell))
    deck, _ = lanedeck.lane_deck(setting, lanedeck.Codes(0, 90, 0, 140, 185), prbs.prbs7(16),
                                 0.24, ["v(dq)"], 3e-9, "lane")
    return deck


def test_lane_deck_loads_every_route_from_the_table():
    cells = "".join(path.read_text() for path in sorted((corners.ROOT / "cells").glob("*.spice")))
    deck = lane_text(cells)
    loads = dict(re.findall(r"^Cw_\S+ (\S+) 0 \{(route_\w+)\}$", deck, re.M))
    expected = {"dq_rxp": "route_rx_sdl", "dqs_rxp": "route_rx_sdl", "dq_rxn": "route_rx_sdl",
                "dqs_rxn": "route_rx_sdl", "dq_dly": "route_sdl_pg",
                "ckd": "route_sdl_pg", "cke": "route_sdl_pg", "dq": "route_dq_smp",
                "dqb": "route_dq_smp", "rclk": "route_logic"}
    expected.update({phase: "route_clock" for phase in lanedeck.SAMPLER_PHASES})
    expected.update({f"s{index}": "route_logic" for index in range(8)})
    expected.update({f"{name}{index}": "route_logic" for name in ("rd", "re") for index in range(8)})
    for node, wire in expected.items():
        assert loads.get(node) == wire, node
    for port in ("mpd", "mpd_r", "mpd_f"):
        if port in spice.ports(cells, "sdl"):
            assert loads[port] == "route_logic"
    # no literal wire is left between the blocks; the unused sampler outputs keep their stubs
    assert not re.search(r"^C\w* (?!vref|sb\d)\S+ 0 \d+f$", deck, re.M)


def test_lane_deck_enables_all_strobe_sections_and_the_dq_line():
    ports = ("in seld0 seld1 seld2 sele0 sele1 sele2 en_d en_e en_m outd oute mpd_r mpd_f vdd vss "
             + " ".join(f"f{section}{unit}" for section in "dem" for unit in range(1, 256)))
    dq_ports = "in sel0 sel1 sel2 en out vdd vss " + " ".join(f"f{unit}" for unit in range(1, 256))
    cells = "".join(path.read_text() for path in sorted((corners.ROOT / "cells").glob("*.spice"))
                    if path.stem not in ("sdl", "sdl_dq"))
    cells += f".subckt sdl {ports}\n.ends sdl\n.subckt sdl_dq {dq_ports}\n.ends sdl_dq\n"
    deck = re.sub(r"\n\+", " ", lane_text(cells))
    lines = {line.split()[0]: line.split() for line in deck.splitlines()
             if line.startswith("Xsdl_")}
    assert lines["Xsdl_dq"][-1] == "sdl_dq" and lines["Xsdl_dqs"][-1] == "sdl"
    order = ports.split()
    nodes = lines["Xsdl_dqs"][1:-1]
    assert tuple(nodes[order.index(f"en_{section}")] for section in "dem") == ("code_hi",) * 3
    dq = dict(zip(dq_ports.split(), lines["Xsdl_dq"][1:-1]))
    assert dq["en"] == "code_hi" and dq["in"] == "dq_rxp" and dq["out"] == "dq_dly"
    assert [dq[f"sel{bit}"] for bit in range(3)] == ["code_lo"] * 3
    on = [unit for unit in range(1, 256) if dq[f"f{unit}"] == "code_hi"]
    assert on == list(range(1, lanedeck.DQ_FINE + 1))
    assert lines["Xsdl_dqs"][1 + order.index("mpd_r")] == "mpd_r"
    assert "Cw_mpd_f mpd_f 0 {route_logic}" in deck and "dq_mpd" not in deck
    with pytest.raises(spice.SimulationError):
        lanedeck.sdl_ports(lanedeck.Codes(), enabled="dx")


def test_sdl_dq_ports_tap_code_and_enable():
    table = lanedeck.sdl_dq_ports(3, tap=6)
    assert [table[f"sel{bit}"] for bit in range(3)] == ["code_lo", "code_hi", "code_hi"]
    assert table["f3"] == "code_hi" and table["f4"] == "code_lo" and table["en"] == "code_hi"
    assert lanedeck.sdl_dq_ports(0, enabled=False)["en"] == "code_lo"
    assert all(lanedeck.sdl_dq_ports(255)[f"f{unit}"] == "code_hi" for unit in range(1, 256))
    for fine, tap in ((256, 0), (-1, 0), (0, 8)):
        with pytest.raises(spice.SimulationError):
            lanedeck.sdl_dq_ports(fine, tap)


def test_lane_deck_feeds_every_part_through_its_own_source():
    cells = "".join(path.read_text() for path in sorted((corners.ROOT / "cells").glob("*.spice")))
    deck = re.sub(r"\n\+", " ", lane_text(cells))
    sources = re.findall(r"^(vpart_\w+) (\w+) 0 \{(\w+)\}$", deck, re.M)
    assert len(sources) == sum(len(rails) for rails in lanedeck.PARTS.values())
    for name, plus, rail in sources:
        assert rail in ("vdd", "vddq") and plus.startswith(rail + "_")
        assert name == lanedeck.part_source(plus[len(rail) + 1:], rail)
    instances = {line.split()[0]: line.split() for line in deck.splitlines()
                 if line.startswith("X")}
    expected = {"Xser_dq": "ser", "Xser_dqs": "ser", "Xdrv_dq": "drv", "Xdrv_dqs": "drv",
                "Xrx_dq": "rx", "Xrx_dqs": "rx", "Xsdl_dqs": "sdl", "Xsdl_dq": "sdl_dq",
                "Xpg": "phgen", "Xdes": "deser"}
    expected.update({f"Xsmp{index}": "sampler" for index in range(8)})
    for label, part in expected.items():
        nodes = instances[label][1:-1]
        assert f"vdd_{part}" in nodes and "vdd_ip" not in nodes, label
    assert "vddq_drv" in instances["Xdrv_dq"] and "vddq_ip" not in instances["Xdrv_dqs"]
    with pytest.raises(spice.SimulationError):
        lanedeck.part_supply("odt")


def test_line_skew_from_channel_model():
    text = (".subckt line_dq a b\nXloss a mid channel_ladder\nT1 mid 0 b 0 z0=40 td=320p rel=10\n"
            ".ends line_dq\n.subckt line_dqs a b\nXloss a mid channel_ladder\n"
            "T1 mid 0 b 0 z0=40 td=250p rel=10\n.ends line_dqs\n")
    assert lanedeck.line_skew(text) == pytest.approx(70e-12)
    swapped = text.replace("320p", "X").replace("250p", "320p").replace("X", "250p")
    assert lanedeck.line_skew(swapped) == pytest.approx(-70e-12)
    with pytest.raises(spice.SimulationError):
        lanedeck.line_skew(text.replace(" td=250p", ""))


def test_rusage_figures():
    names = ["Transient timepoints = 1537", "Accepted timepoints = 1535",
             "Rejected timepoints = 2", "Transient iterations = 5100", "Circuit Equations = 4464",
             "Transient analysis time = 9.5", "Transient load time = 6.5",
             "Transient factor time = 0.96", "Transient solve time = 0.32",
             "Transient trunc time = 0.29", "Subckt and Param expansion time = 1.39",
             "Netlist parsing time = 0.52"]
    figures = spice.rusage("noise\n" + "\n".join(names) + "\n")
    assert figures["timepoints"] == 1537 and figures["rejected"] == 2
    assert figures["load_s"] == 6.5 and figures["factor_s"] == 0.96
    with pytest.raises(spice.SimulationError):
        spice.rusage("\n".join(names[1:]))
    with pytest.raises(spice.SimulationError):
        spice.rusage("\n".join(names + ["Transient load time = many"]))


# DESERIALISER READOUT

def test_received_bits_read_on_rclk_falling_edges():
    time = np.linspace(0, 8e-9, 801)
    rclk = np.where((time % 4e-9) < 2e-9, 1.8, 0.0)
    # a word of 0b00000101 before 3 ns, then 0b11111010
    words = [np.where(time < 3e-9, 1.8 * (index in (0, 2)), 1.8 * (index not in (0, 2)))
             for index in range(8)]
    bits, reads = lane.received_bits(time, rclk, words, 0.9)
    assert reads == pytest.approx([2e-9, 6e-9], abs=2e-11)
    assert bits == [1, 0, 1, 0, 0, 0, 0, 0] + [0, 1, 0, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        lane.received_bits(time, np.zeros_like(time), words, 0.9)


def test_check_reads_catches_a_short_run():
    stop = 90e-9
    reads = 10e-9 + np.arange(19) * lane.RCLK_PERIOD
    lane.check_reads(reads, 152, stop)
    # two reads missing while rclk still ran near the end: the run was cut short
    with pytest.raises(spice.SimulationError):
        lane.check_reads(reads[:17] + 14e-9, 152, stop)
    # two reads missing long before the end: the lane lost them, and the compare counts them
    lane.check_reads(reads[:17], 152, stop)


# SAMPLER EYE

def nrz_difference(bits, start, rise, threshold_share):
    """dq - dqb where dq ramps 0..1 over `rise` and dqb sits at threshold_share: the difference
    crosses zero at that share of each ramp, so ones stretch when the share is below a half."""
    time = np.arange(0.0, start + (len(bits) + 3) * UI, 2e-12)
    levels = np.concatenate(([0], bits, [0])).astype(float)
    volts = np.zeros_like(time)
    for index in range(len(levels) - 1):
        volts += (levels[index + 1] - levels[index]) * np.clip(
            (time - start - index * UI) / rise, 0.0, 1.0)
    return time, volts, np.full_like(time, threshold_share)


def test_sampler_figures_duty_distortion_and_clock_offset():
    bits = prbs.prbs7(127)
    start = 2.05e-9
    time, dq, dqb = nrz_difference(bits, start, 200e-12, 0.35)
    # rising crossings 70 ps and falling ones 130 ps into their ramps: 60 ps of spread, and the
    # eye's centre half a UI after the 100 ps midpoint
    centre = start + 100e-12 + UI / 2
    decision = 15e-12
    for late in (40e-12, -40e-12):
        clocks = centre + late - decision + np.arange(len(bits)) * UI
        width, spread, offset = lane.sampler_figures(time, dq, dqb, clocks, bits, 1e-9, decision)
        assert width == pytest.approx(UI - 60e-12, abs=4e-12)
        assert spread == pytest.approx(60e-12, abs=1e-12)
        assert offset == pytest.approx(late, abs=1e-12)
    # a centred threshold: no spread, a whole UI
    time, dq, dqb = nrz_difference(bits, start, 200e-12, 0.5)
    width, spread, _ = lane.sampler_figures(time, dq, dqb, clocks, bits, 1e-9, decision)
    assert spread == pytest.approx(0.0, abs=1e-12)
    assert width == pytest.approx(UI, abs=4e-12)


def test_sampler_figures_flat_input_fails():
    bits = prbs.prbs7(127)
    time, dq, dqb = nrz_difference(bits, 2.05e-9, 200e-12, 0.35)
    clocks = 3e-9 + np.arange(127) * UI
    with pytest.raises(ValueError):
        lane.sampler_figures(time, dqb, dqb, clocks, bits, 1e-9, 0.0)


def test_crossing_spread_and_centre():
    grid = np.arange(40) * UI
    for offsets in ((-30e-12, 50e-12), (50e-12, -30e-12)):
        crossings = grid + np.where(np.arange(40) % 2, offsets[0], offsets[1])
        spread, centre = eye.crossing_spread(crossings, UI)
        assert spread == pytest.approx(80e-12, abs=1e-15)
        assert centre == pytest.approx(10e-12 + UI / 2, abs=1e-15)
    # crossings either side of the UI boundary fold together
    spread, centre = eye.crossing_spread(np.concatenate((grid + 20e-12, grid + UI - 20e-12)), UI)
    assert spread == pytest.approx(40e-12, abs=1e-15)
    assert centre == pytest.approx(UI / 2, abs=1e-15)
    with pytest.raises(ValueError):
        eye.crossing_spread(grid[:3], UI)


def test_phase_wrap_and_clock_offset():
    grid = 7e-9 + np.arange(20) * UI
    assert eye.phase(grid + 120e-12, UI) == pytest.approx(120e-12, abs=1e-15)
    assert eye.wrap(300e-12, UI) == pytest.approx(-200e-12)
    assert eye.wrap(-300e-12, UI) == pytest.approx(200e-12)
    assert eye.clock_offset(grid + 300e-12, 260e-12, UI) == pytest.approx(40e-12, abs=1e-15)
    assert eye.clock_offset(grid + 220e-12, 260e-12, UI) == pytest.approx(-40e-12, abs=1e-15)
    with pytest.raises(ValueError):
        eye.phase(np.concatenate((grid, grid + UI / 2)), UI)
    with pytest.raises(ValueError):
        eye.phase([], UI)


# MASTER MINUS DATA

def strobe_wave(time, start, pulses, rise_shift=0.0, fall_shift=0.0, dropped=()):
    """A 1 GHz strobe of `pulses` pulses from `start`, 20 ps ramps, edges shifted per direction."""
    volts = np.zeros_like(time)
    for pulse in range(pulses):
        if pulse in dropped:
            continue
        rise = start + 2 * pulse * UI + rise_shift
        fall = rise - rise_shift + UI + fall_shift
        volts += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - fall) / 20e-12, 0, 1)
    return 1.8 * volts


def test_master_minus_data_known_answer_per_edge():
    time = np.arange(0.0, 40e-9, 1e-12)
    lead = 510e-12
    data = strobe_wave(time, 5e-9, 12)
    master = strobe_wave(time, 5e-9 + lead, 12, rise_shift=31e-12, fall_shift=-17e-12)
    rise, fall = lane.master_minus_data(time, data, master, 0.9, lead, 4e-9, 12)
    assert rise == pytest.approx(31e-12, abs=0.2e-12)
    assert fall == pytest.approx(-17e-12, abs=0.2e-12)
    # the lead of the master's extra codes is taken off, not added
    rise, fall = lane.master_minus_data(time, data, master, 0.9, lead + 10e-12, 4e-9, 12)
    assert (rise, fall) == pytest.approx((21e-12, -27e-12), abs=0.2e-12)
    # edges before `after` are left out: a stray pulse then does not count
    stray = data + strobe_wave(time, 1e-9, 1)
    assert lane.master_minus_data(time, stray, master, 0.9, lead, 4e-9, 12) == pytest.approx(
        (31e-12, -17e-12), abs=0.2e-12)


def test_master_minus_data_swapped_or_missing_edges_fail():
    time = np.arange(0.0, 40e-9, 1e-12)
    lead = 510e-12
    data = strobe_wave(time, 5e-9, 12)
    master = strobe_wave(time, 5e-9 + lead, 12, rise_shift=31e-12)
    # an inverted master puts every edge of a direction a UI from its place
    with pytest.raises(ValueError):
        lane.master_minus_data(time, data, 1.8 - master, 0.9, lead, 4e-9, 12)
    # a master pulse lost on the way
    lost = strobe_wave(time, 5e-9 + lead, 12, rise_shift=31e-12, dropped=(6,))
    with pytest.raises(ValueError):
        lane.master_minus_data(time, data, lost, 0.9, lead, 4e-9, 12)
    # a data pulse lost, or no master at all
    with pytest.raises(ValueError):
        lane.master_minus_data(time, strobe_wave(time, 5e-9, 12, dropped=(3,)), master, 0.9,
                               lead, 4e-9, 12)
    with pytest.raises(ValueError):
        lane.master_minus_data(time, data, np.zeros_like(time), 0.9, lead, 4e-9, 12)


def test_agreement_is_relative_to_the_transistors():
    assert lane.agreement(0.9, 0.75) == pytest.approx(20.0)
    assert lane.agreement(0.75, 0.9) == pytest.approx(100 / 6)
    assert lane.agreement(0.8, 0.8) == 0.0


def test_agreement_needs_an_open_lane_eye():
    for width in (0.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            lane.agreement(0.8, width)
