import os
import re
from pathlib import Path

from outdrift import corners, drawn, spice

UI = 500e-12
BYTE = 8 * UI
FIRST_EDGE = 0.5e-9        # first ck250 rising edge; the operating point needs no quiet time
LAUNCH = 300e-12           # tx_d changes this long after ck250 rises
EDGE = 40e-12              # bench source edges
SOURCE_OHMS = 100          # bench source impedance
FINE_UNITS = 255
TAPS = 8
DQ_FINE = 64               # fixed code of the DQ delay line: few units on keep its data-dependent
                           # delay small (doc/notes/dq-sdl-code.md). With the drawn lines' wire the
                           # strobe data code trained to 14 at ss_cold on code 32, too near the
                           # bottom for the drift cases (doc/notes/dq-line-code-extracted.md); 64
                           # moves every corner's strobe codes up by about 32 and is one of the
                           # model's measured codes (model.figures.SDL_CODES)
# RUN LENGTH
# One idle byte for the transmitter's power-up pulse, the preamble, the 128 compared bits, the
# postamble and the drain, and no more. deser reads the last bit on the rclk fall of postamble
# edge 13 (doc/notes/deser-end-of-burst.md); 14 edges would end in the same serialiser byte, so
# 16 cost no time. The drain leaves 1 ns after that fall at ss_hot.
IDLE_BYTES = 1
PREAMBLE_EDGES = 8
POSTAMBLE_EDGES = 16       # the strobe edges deser needs after the last data bit to deliver it
DATA_BYTES = 16            # 128 bits, every one compared by position
DRAIN = 4.5e-9             # after the last strobe byte, with the strobe line's delay, for rclk's
                           # last fall (2.3 ns at tt, 3.5 ns at ss_hot)
STEP_CEILING = 20e-12      # largest transient time step
SER8_LATENCY = 3.45e-9     # ck250 rise to the serialiser's first bit, ser8 deck at every corner
RX_PATH = 0.6e-9           # line and receiver, about, at every corner
RESET_LEAD = 1.5e-9        # phase generator reset released this long before the preamble arrives
SAMPLER_PHASES = ("ckd0", "ckd1", "ckd2", "ckd3", "cke0", "cke1", "cke2", "cke3")
SUPPLY = {"vdd": "vdd_ip", "vss": "0", "vddq": "vddq_ip"}
# ENERGY PARTS
# Each part of the lane draws its rails from sources of its own at the rail's value, so that its
# energy comes from its own current; vip and viq carry the rest (the bench's loads). Zero-volt
# sources in series with vip instead made the ss_cold lane take four times the Newton iterations
# (doc/notes/lane-energy-sources.md). The termination has no rail: the driver's vddq current is
# the link's.
PARTS = {"ser": ("vdd",), "drv": ("vdd", "vddq"), "rx": ("vdd",), "sdl": ("vdd",),
         "sdl_dq": ("vdd",), "phgen": ("vdd",), "sampler": ("vdd",), "deser": ("vdd",)}
# the cells that are drawn, whose inner nets a bench names by drawn.inner
DRAWN_CELLS = ("sdl", "sdl_dq")
ROUTES = ("route_rx_sdl", "route_sdl_pg", "route_dq_smp", "route_clock", "route_logic")


# SETTINGS

class Setting:
    """Corner, supplies, folders and netlists, from signoff's environment or built for a plain run."""

    def __init__(self, corner=None, configuration=drawn.CONFIGURATION):
        corner_name = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        table = corners.load()
        if corner_name not in table:
            raise spice.SimulationError(f"no corner {corner_name} in the limits file")
        self.corner = corner_name
        self.vdd = float(os.environ.get("SIGNOFF_VDD", table[corner_name]["vdd"]))
        self.vddq = float(os.environ.get("SIGNOFF_VDDQ", table[corner_name]["vddq"]))
        folder = os.environ.get("SIGNOFF_DIR")
        self.folder = Path(folder) if folder else corners.ROOT / "build" / "lane" / corner_name
        self.folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            self.header, self.netlist = Path(header), Path(netlist)
        elif header or netlist:
            raise spice.SimulationError("only one of SIGNOFF_HEADER and SIGNOFF_NETLIST is set")
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(corners.header(corner_name))
            self.netlist = self.folder / "cells.spice"
            cells = sorted((corners.ROOT / "cells").glob("*.spice"))
            self.netlist.write_text("".join(path.read_text() for path in cells))
        self.cells = drawn.expanded(self.netlist)
        # the delay lines in the form that the configuration asks for, or the bench stops
        self.forms = drawn.require(self.cells, DRAWN_CELLS, drawn.configured(configuration))
        self.channel = corners.ROOT / "benches" / "lib" / "channel.spice"
        if not self.channel.exists():
            raise spice.SimulationError(f"missing channel model {self.channel}")
        self.line_skew = line_skew(self.channel.read_text())
        self.routes = corners.ROOT / "benches" / "lib" / "routes.spice"
        if not self.routes.exists():
            raise spice.SimulationError(f"missing route table {self.routes}")
        check_routes(self.routes.read_text())

    def preamble(self, title):
        return (f"{title} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {self.channel}\n.include {self.routes}\n{spice.OPTIONS}")

    def inner(self, cell, path):
        """Net `path` inside `cell` (such as xfine_data.n64) as this netlist names it."""
        return drawn.name(self.forms[cell], path)

    def has_port(self, cell, port):
        return port in spice.ports(self.cells, cell)


def line_skew(channel_text):
    """How much later DQ arrives than DQS: the difference of the two lines' bulk delays."""
    delays = {}
    for line in ("line_dq", "line_dqs"):
        body = re.search(rf"^\.subckt {line}\b(.*?)^\.ends", channel_text, re.M | re.S | re.I)
        found = body and re.findall(r"\btd=([0-9.eE+-]+)(p|n)?\b", body.group(1))
        if not found or len(found) != 1:
            raise spice.SimulationError(f"no single bulk delay in {line} of the channel model")
        number, unit = found[0]
        delays[line] = float(number) * {"p": 1e-12, "n": 1e-9, "": 1.0}[unit]
    return delays["line_dq"] - delays["line_dqs"]


def check_routes(table_text):
    """Every route the decks load must be a parameter of the route table, given once."""
    for name in ROUTES:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*\S+", table_text, re.M | re.I)
        if len(found) != 1:
            raise spice.SimulationError(f"route {name} is given {len(found)} times in the "
                                        "route table, not once")


class Codes:
    """Strobe delay codes: tap and fine code of the data and edge sections, master fine code."""

    def __init__(self, sel_d=0, fine_d=DQ_FINE, sel_e=0, fine_e=DQ_FINE, fine_m=0):
        self.sel_d, self.fine_d, self.sel_e, self.fine_e = sel_d, fine_d, sel_e, fine_e
        self.fine_m = fine_m

    def check(self):
        for value in (self.fine_d, self.fine_e, self.fine_m):
            if not 0 <= value <= FINE_UNITS:
                raise spice.SimulationError(f"fine code {value} is outside 0..{FINE_UNITS}")
        for value in (self.sel_d, self.sel_e):
            if not 0 <= value < TAPS:
                raise spice.SimulationError(f"tap {value} is outside 0..{TAPS - 1}")


# NETLIST PIECES

def source(name, node, wave):
    """A bench source behind its source impedance."""
    return f"V{name} {node}_src 0 {wave}\nR{name} {node}_src {node} {SOURCE_OHMS}\n"


def pwl(levels, start, period, high):
    """PWL of one level a period, switching at start + k * period with bench edges."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start + index * period
            points += [(edge, levels[index - 1]), (edge + EDGE, levels[index])]
    text = " ".join(f"{t:.4e} {high if level else 0}" for t, level in points)
    return f"PWL({text})"


SECTIONS = "dem"            # data, edge and master fine sections of the sdl


def sdl_ports(codes, parked_edge=False, enabled=SECTIONS):
    """Connections of an sdl instance's code inputs: thermometer fine lines, binary taps and the
    section enables (high runs a section). The master lines and the enables are there for a cell
    that has them; spice.instance skips unknown ports."""
    if set(enabled) - set(SECTIONS):
        raise spice.SimulationError(f"no sdl section {enabled}")
    table = {f"en_{section}": "code_hi" if section in enabled else "code_lo"
             for section in SECTIONS}
    for bit in range(3):
        table[f"seld{bit}"] = "code_hi" if codes.sel_d >> bit & 1 else "code_lo"
        table[f"sele{bit}"] = "code_hi" if codes.sel_e >> bit & 1 else "code_lo"
    for unit in range(1, FINE_UNITS + 1):
        table[f"fd{unit}"] = "code_hi" if unit <= codes.fine_d else "code_lo"
        edge_on = not parked_edge and unit <= codes.fine_e
        table[f"fe{unit}"] = "code_hi" if edge_on else "code_lo"
        table[f"fm{unit}"] = "code_hi" if unit <= codes.fine_m else "code_lo"
    return table


def sdl_dq_ports(fine, tap=0, enabled=True):
    """Connections of the DQ line's code inputs: thermometer lines, binary tap and its enable."""
    if not 0 <= fine <= FINE_UNITS:
        raise spice.SimulationError(f"fine code {fine} is outside 0..{FINE_UNITS}")
    if not 0 <= tap < TAPS:
        raise spice.SimulationError(f"tap {tap} is outside 0..{TAPS - 1}")
    table = {"en": "code_hi" if enabled else "code_lo"}
    for bit in range(3):
        table[f"sel{bit}"] = "code_hi" if tap >> bit & 1 else "code_lo"
    for unit in range(1, FINE_UNITS + 1):
        table[f"f{unit}"] = "code_hi" if unit <= fine else "code_lo"
    return table


def part_supply(part):
    """Rails of one energy part, each from its own source."""
    if part not in PARTS:
        raise spice.SimulationError(f"no energy part {part}")
    rails = {rail: f"{rail}_{part}" for rail in PARTS[part]}
    return {"vdd": rails.get("vdd", "vdd_ip"), "vss": "0", "vddq": rails.get("vddq", "vddq_ip")}


def part_source(part, rail):
    """Name of the source that feeds one rail of a part."""
    return f"vpart_{part}_{rail}"


def part_sources():
    """The sources of every part, each at its rail's value; the branch current flows into the
    source's + node, so a part that draws current gives a negative branch current."""
    return "".join(f"{part_source(part, rail)} {rail}_{part} 0 {{{rail}}}\n"
                   for part, rails in PARTS.items() for rail in rails)


def route(node, name):
    """The wire of a route, by its parameter in the route table."""
    if name not in ROUTES:
        raise spice.SimulationError(f"no route {name} in the route table")
    return f"Cw_{node} {node} 0 {{{name}}}\n"


def inverter_load(node, wire):
    """A 2/1 um inverter, the load of a phase generator clock input, and its route."""
    return (f"XM{node}_lp {node}_load {node} vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
            "w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            f"XM{node}_ln {node}_load {node} 0 0 sky130_fd_pr__nfet_01v8 "
            "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n" + route(node, wire))


def burst(data_bits):
    """Bits a UI at the two serialisers: idle, preamble, data, postamble, idle, in bytes. The
    last byte is idle so that the strobe stops."""
    if len(data_bits) % 8 or PREAMBLE_EDGES % 8 or POSTAMBLE_EDGES % 2:
        raise spice.SimulationError("bursts are whole bytes and strobe edges come in pairs")
    data = [int(bit) for bit in data_bits]
    post_bits = -(-POSTAMBLE_EDGES // 8) * 8 + 8
    dq = [0] * (8 * IDLE_BYTES + PREAMBLE_EDGES) + data + [0] * post_bits
    dqs = ([0] * 8 * IDLE_BYTES + [1, 0] * ((PREAMBLE_EDGES + len(data)) // 2)
           + [1, 0] * (POSTAMBLE_EDGES // 2) + [0] * (post_bits - POSTAMBLE_EDGES))
    return ([dq[index:index + 8] for index in range(0, len(dq), 8)],
            [dqs[index:index + 8] for index in range(0, len(dqs), 8)])


def preamble_at_pad():
    """When the first preamble bit leaves the transmit pad.

    The serialisers' registers power up in any state, so the transmitter sends about one byte of
    stray bits some 2.5 ns after its clocks start. Everything measured or reset is placed after
    that pulse has passed and before the preamble arrives."""
    return FIRST_EDGE + IDLE_BYTES * BYTE + LAUNCH + SER8_LATENCY


def reset_release(strobe_delay):
    """Phase generator reset, released in the idle gap before the preamble reaches the dividers."""
    return preamble_at_pad() + RX_PATH + strobe_delay - RESET_LEAD


def burst_end(dqs_bytes):
    """When the serialiser inputs take the byte after the last one with strobe edges."""
    toggling = [index for index, byte in enumerate(dqs_bytes) if any(byte)]
    return FIRST_EDGE + LAUNCH + (toggling[-1] + 1) * BYTE


def lane_deck(setting, codes, data_bits, vref_ratio, saves, strobe_delay, title):
    """The whole lane at one corner with fixed codes; returns the deck text and its stop time,
    which leaves the last strobe byte DRAIN and the strobe line's delay to come out."""
    codes.check()
    cells = setting.cells
    dq_bytes, dqs_bytes = burst(data_bits)
    stop = burst_end(dqs_bytes) + DRAIN + strobe_delay
    text = [setting.preamble(title)]

    text.append("* SUPPLIES\nVip vdd_ip 0 {vdd}\nViq vddq_ip 0 {vddq}\n")
    text.append("* ENERGY PARTS\n" + part_sources())
    text.append(f"Vref vref_src 0 {{{vref_ratio:.6f}*vddq}}\nRref vref_src vref 1k\n"
                "Cref vref 0 10p\n")
    text.append("Vcodehi code_hi_src 0 {vdd}\nRcodehi code_hi_src code_hi 100\n"
                "Vcodelo code_lo_src 0 0\nRcodelo code_lo_src code_lo 100\n")

    text.append("* TRANSMIT CLOCKS\n")
    half = 2e-9
    text.append(source("ck250", "ck250", f"PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} "
                                         f"{EDGE:.3e} {EDGE:.3e} {half - EDGE:.4e} 4e-9)"))
    for index, phase in enumerate(("ckq0", "ckq90", "ckq180", "ckq270")):
        delay = FIRST_EDGE + index * UI - EDGE / 2
        text.append(source(phase, phase, f"PULSE(0 {{vdd}} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                                         f"{1e-9 - EDGE:.4e} 2e-9)"))
    text.append("* RESET OF THE PHASE GENERATOR, RELEASED IN THE IDLE GAP\n")
    release = reset_release(strobe_delay)
    text.append(source("rst", "pg_rst", f"PWL(0 {{vdd}} {release:.4e} {{vdd}} "
                                        f"{release + EDGE:.4e} 0)"))

    text.append("* TRANSMIT DATA\n")
    for lane, schedule in (("dq", dq_bytes), ("dqs", dqs_bytes)):
        for bit in range(8):
            levels = [byte[bit] for byte in schedule]
            text.append(source(f"{lane}d{bit}", f"{lane}_d{bit}",
                               pwl(levels, FIRST_EDGE + LAUNCH, BYTE, "{vdd}")))

    for lane in ("dq", "dqs"):
        text.append(f"* {lane.upper()} LINK\n")
        ser = {f"d{bit}": f"{lane}_d{bit}" for bit in range(8)}
        ser.update(ck250="ck250", ckq0="ckq0", ckq90="ckq90", ckq180="ckq180",
                   ckq270="ckq270", dout=f"{lane}_ser", **part_supply("ser"))
        text.append(spice.instance(f"ser_{lane}", "ser8", cells, ser) + "\n")
        text.append(spice.instance(f"drv_{lane}", "txdrv", cells,
                                   dict(din=f"{lane}_ser", pad=f"{lane}_pad_tx",
                                        **part_supply("drv"))) + "\n")
        text.append(f"Xpadtx_{lane} {lane}_pad_tx pad\n"
                    f"Xline_{lane} {lane}_pad_tx {lane}_pad_rx line_{lane}\n"
                    f"Xpadrx_{lane} {lane}_pad_rx pad\n")
        text.append(spice.instance(f"odt_{lane}", "odt", cells,
                                   dict(pad=f"{lane}_pad_rx", **SUPPLY)) + "\n")
        text.append(spice.instance(f"rx_{lane}", "rx", cells,
                                   {"in": f"{lane}_pad_rx", "vref": "vref", "outp": f"{lane}_rxp",
                                    "outn": f"{lane}_rxn", **part_supply("rx")}) + "\n")
        text.append("* receiver outputs, the unused one loaded like the other\n"
                    + route(f"{lane}_rxp", "route_rx_sdl")
                    + inverter_load(f"{lane}_rxn", "route_rx_sdl"))

    text.append("* DELAY LINES\n")
    dq_line = sdl_dq_ports(DQ_FINE)
    dq_line.update({"in": "dq_rxp", "out": "dq_dly", **part_supply("sdl_dq")})
    text.append(spice.instance("sdl_dq", "sdl_dq", cells, dq_line) + "\n")
    text.append("* DQ line output to the data copy\n" + route("dq_dly", "route_sdl_pg"))
    strobe = sdl_ports(codes)
    strobe.update({"in": "dqs_rxp", "outd": "ckd", "oute": "cke", "mpd": "mpd", "mpd_r": "mpd_r",
                   "mpd_f": "mpd_f", **part_supply("sdl")})
    text.append(spice.instance("sdl_dqs", "sdl", cells, strobe) + "\n")
    text.append("* strobe line outputs to the phase generator\n"
                + route("ckd", "route_sdl_pg") + route("cke", "route_sdl_pg"))
    detectors = [port for port in ("mpd", "mpd_r", "mpd_f") if setting.has_port("sdl", port)]
    if detectors:
        text.append("* master phase detector outputs to the logic\n")
    for port in detectors:
        text.append(route(port, "route_logic"))

    text.append("* PHASE GENERATOR, SAMPLERS, DESERIALISER\n")
    phases = {name: name for name in SAMPLER_PHASES}
    text.append(spice.instance("pg", "phgen", cells,
                               dict(ckd="ckd", cke="cke", rst="pg_rst", dqin="dq_dly", rclk="rclk",
                                    dq="dq", dqb="dqb", **phases, **part_supply("phgen"))) + "\n")
    for index, phase in enumerate(SAMPLER_PHASES):
        text.append(spice.instance(f"smp{index}", "sampler", cells,
                                   dict(inp="dq", inn="dqb", clk=phase, q=f"s{index}",
                                        qb=f"sb{index}", **part_supply("sampler"))) + "\n")
        text.append(f"Cqb{index} sb{index} 0 8f\n")
    text.append("* routes of dq, dqb, the sampling clocks, the sampler outputs and rclk\n"
                + route("dq", "route_dq_smp") + route("dqb", "route_dq_smp")
                + "".join(route(phase, "route_clock") for phase in SAMPLER_PHASES)
                + "".join(route(f"s{index}", "route_logic") for index in range(8))
                + route("rclk", "route_logic"))
    deser = {f"s{index}": f"s{index}" for index in range(8)}
    deser.update(phases, rclk="rclk", rtog="rtog", **part_supply("deser"))
    for index in range(8):
        deser[f"rd{index}"] = f"rd{index}"
        deser[f"re{index}"] = f"re{index}"
    text.append(spice.instance("des", "deser", cells, deser) + "\n")
    text.append("* deserialiser outputs to the logic\n")
    for index in range(8):
        text.append(route(f"rd{index}", "route_logic") + route(f"re{index}", "route_logic"))
    if setting.has_port("deser", "rtog"):
        text.append(route("rtog", "route_logic"))

    text.append("* ANALYSIS\n")
    text.append(spice.transient(saves, stop, STEP_CEILING, "lane.txt"))
    return "".join(text), stop
