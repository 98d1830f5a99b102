"""Lane bench: PRBS7 through the whole DQ and DQS link on transistors at one corner."""

import argparse
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from outdrift import corners, energy, eye, prbs, spice, spicedata

UI = 500e-12
BYTE = 8 * UI
FIRST_EDGE = 2e-9          # first ck250 rising edge
LAUNCH = 300e-12           # tx_d changes this long after ck250 rises
EDGE = 40e-12              # bench source edges
SOURCE_OHMS = 100          # bench source impedance
FINE_UNITS = 255
DQ_FINE = 128              # fixed code of the DQ delay line, mid-range so the strobe can go either way
IDLE_BYTES = 1
DATA_BYTES = 17            # 136 bits, so at least 127 survive the deserialiser's pipeline
TAIL_BYTES = 2
MIN_BITS = 127
TRAIN_BYTES = 5
STEP_GAP = 6e-9             # between input edges of the step measurement, past the longest delay
RX_LATENCY = 8e-9            # tx_d to the samplers, generously; training skips this much of the burst
SAMPLER_PHASES = ("ckd0", "ckd1", "ckd2", "ckd3", "cke0", "cke1", "cke2", "cke3")


# SETTINGS

class Setting:
    def __init__(self):
        corner_name = os.environ.get("SIGNOFF_CORNER", "tt")
        table = corners.load()[corner_name]
        self.corner = corner_name
        self.vdd = float(os.environ.get("SIGNOFF_VDD", table["vdd"]))
        self.vddq = float(os.environ.get("SIGNOFF_VDDQ", table["vddq"]))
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
        self.cells = self.netlist.read_text()
        self.channel = corners.ROOT / "benches" / "lib" / "channel.spice"
        if not self.channel.exists():
            raise spice.SimulationError(f"missing channel model {self.channel}")

    def preamble(self, title):
        return (f"{title} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {self.channel}\n.option num_threads=1\n")


class Codes:
    def __init__(self, sel_d=0, fine_d=DQ_FINE, sel_e=0, fine_e=DQ_FINE):
        self.sel_d, self.fine_d, self.sel_e, self.fine_e = sel_d, fine_d, sel_e, fine_e

    def check(self):
        for value in (self.fine_d, self.fine_e):
            if not 0 <= value <= FINE_UNITS:
                raise spice.SimulationError(f"fine code {value} is outside 0..{FINE_UNITS}")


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


def sdl_ports(codes, parked_edge=False):
    """Connections of an sdl instance's code inputs: thermometer fine lines and binary taps."""
    table = {}
    for bit in range(3):
        table[f"seld{bit}"] = "code_hi" if codes.sel_d >> bit & 1 else "code_lo"
        table[f"sele{bit}"] = "code_hi" if codes.sel_e >> bit & 1 else "code_lo"
    for unit in range(1, FINE_UNITS + 1):
        table[f"fd{unit}"] = "code_hi" if unit <= codes.fine_d else "code_lo"
        edge_on = not parked_edge and unit <= codes.fine_e
        table[f"fe{unit}"] = "code_hi" if edge_on else "code_lo"
    return table


def burst(data_bits):
    """Bytes at the two serialisers: idle, preamble, data, postamble, idle."""
    toggles = [1, 0] * 4
    zeros = [0] * 8
    data = [list(data_bits[index:index + 8]) for index in range(0, len(data_bits), 8)]
    dq = [zeros] * IDLE_BYTES + [zeros] + data + [zeros] + [zeros] * TAIL_BYTES
    dqs = [zeros] * IDLE_BYTES + [toggles] * (len(data) + 2) + [zeros] * TAIL_BYTES
    return dq, dqs


def lane_deck(setting, codes, data_bits, vref_ratio, saves, title):
    if len(data_bits) % 8:
        raise spice.SimulationError("a burst carries a multiple of eight bits")
    codes.check()
    cells = setting.cells
    dq_bytes, dqs_bytes = burst(data_bits)
    stop = FIRST_EDGE + len(dq_bytes) * BYTE + 2e-9
    supply = {"vdd": "vdd_ip", "vss": "0", "vddq": "vddq_ip"}
    text = [setting.preamble(title)]

    text.append("* SUPPLIES\nVip vdd_ip 0 {vdd}\nViq vddq_ip 0 {vddq}\nVbench vdd_bench 0 {vdd}\n")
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
    release = FIRST_EDGE + BYTE / 2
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
                   ckq270="ckq270", dout=f"{lane}_ser", **supply)
        text.append(spice.instance(f"ser_{lane}", "ser8", cells, ser) + "\n")
        text.append(spice.instance(f"drv_{lane}", "txdrv", cells,
                                   dict(din=f"{lane}_ser", pad=f"{lane}_pad_tx", **supply)) + "\n")
        text.append(f"Xpadtx_{lane} {lane}_pad_tx pad\n"
                    f"Xline_{lane} {lane}_pad_tx {lane}_pad_rx line_{lane}\n"
                    f"Xpadrx_{lane} {lane}_pad_rx pad\n")
        text.append(spice.instance(f"odt_{lane}", "odt", cells,
                                   dict(pad=f"{lane}_pad_rx", **supply)) + "\n")
        text.append(spice.instance(f"rx_{lane}", "rx", cells,
                                   {"in": f"{lane}_pad_rx", "vref": "vref", "outp": f"{lane}_rxp",
                                    "outn": f"{lane}_rxn", **supply}) + "\n")
        text.append(f"* dummy load on the unused receiver output\n"
                    f"XMloadp_{lane} {lane}_rxn_load {lane}_rxn vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                    f"w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
                    f"XMloadn_{lane} {lane}_rxn_load {lane}_rxn 0 0 sky130_fd_pr__nfet_01v8 "
                    f"w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                    f"Cw_{lane}_rxn {lane}_rxn 0 20f\n")

    text.append("* DELAY LINES\n")
    dq_line = sdl_ports(Codes(0, DQ_FINE, 0, 0), parked_edge=True)
    dq_line.update({"in": "dq_rxp", "outd": "dq_dly", "oute": "dq_dly_e", **supply})
    text.append(spice.instance("sdl_dq", "sdl", cells, dq_line) + "\n")
    text.append("* parked edge output of the DQ line, loaded like the phase generator input\n"
                "XMparkp dq_dly_e_load dq_dly_e vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                "w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
                "XMparkn dq_dly_e_load dq_dly_e 0 0 sky130_fd_pr__nfet_01v8 "
                "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\nCw_dq_dly_e dq_dly_e 0 20f\n")
    strobe = sdl_ports(codes)
    strobe.update({"in": "dqs_rxp", "outd": "ckd", "oute": "cke", **supply})
    text.append(spice.instance("sdl_dqs", "sdl", cells, strobe) + "\n")

    text.append("* PHASE GENERATOR, SAMPLERS, DESERIALISER\n")
    phases = {name: name for name in SAMPLER_PHASES}
    text.append(spice.instance("pg", "phgen", cells,
                               dict(ckd="ckd", cke="cke", rst="pg_rst", dqin="dq_dly", rclk="rclk",
                                    dq="dq", dqb="dqb", **phases, **supply)) + "\n")
    for index, phase in enumerate(SAMPLER_PHASES):
        text.append(spice.instance(f"smp{index}", "sampler", cells,
                                   dict(inp="dq", inn="dqb", clk=phase, q=f"s{index}",
                                        qb=f"sb{index}", **supply)) + "\n")
        text.append(f"Cqb{index} sb{index} 0 8f\n")
    deser = {f"s{index}": f"s{index}" for index in range(8)}
    deser.update(phases, rclk="rclk", **supply)
    for index in range(8):
        deser[f"rd{index}"] = f"rd{index}"
        deser[f"re{index}"] = f"re{index}"
    text.append(spice.instance("des", "deser", cells, deser) + "\n")
    text.append("* logic flops and wire on each deserialiser output\n")
    for index in range(8):
        text.append(f"Crd{index} rd{index} 0 13f\nCre{index} re{index} 0 13f\n")

    text.append("* ANALYSIS\n")
    text.append(".save " + " ".join(saves) + "\n")
    text.append(f".tran 10p {stop:.4e} 0 20p\n")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\nrun\n"
                f"wrdata lane.txt {' '.join(saves)}\n.endc\n.end\n")
    return "".join(text), stop


# BLOCK MEASUREMENTS

def measure_midswing(setting):
    """Pad levels of the terminated DQ link at DC; VREF is their middle, as a share of VDDQ."""
    supply = {"vdd": "vdd_ip", "vss": "0", "vddq": "vddq_ip"}
    deck = [setting.preamble("mid-swing")]
    deck.append("Vip vdd_ip 0 {vdd}\nViq vddq_ip 0 {vddq}\nVdin din_src 0 0\n"
                f"Rdin din_src din {SOURCE_OHMS}\n")
    deck.append(spice.instance("drv", "txdrv", setting.cells,
                               dict(din="din", pad="pad_tx", **supply)) + "\n")
    deck.append("Xline pad_tx pad_rx line_dq\n")
    deck.append(spice.instance("odt", "odt", setting.cells, dict(pad="pad_rx", **supply)) + "\n")
    deck.append(".dc Vdin 0 {vdd} {vdd}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                "option numdgt=8\nrun\nwrdata midswing.txt v(pad_rx)\n.endc\n.end\n")
    spice.run("".join(deck), setting.folder, "midswing")
    levels = spicedata.read(setting.folder / "midswing.txt", ["pad_rx"])["pad_rx"]
    if len(levels) != 2 or not levels[1] > levels[0] + 0.05:
        raise spice.SimulationError(f"driver levels {levels} are not a low and a high")
    return float(levels.mean() / setting.vddq), levels


def measure_step(setting):
    """Delay per fine code: one sdl at tap 0 with its data section at code 0 and its identical
    edge section at full code, driven by slow pulses. Each input edge is 6 ns from the next, longer
    than the longest delay at any corner, so every output edge belongs to the input edge before it.
    The first pulse only lets the off units' floating plates settle; the next rise and fall are
    measured and averaged."""
    supply = {"vdd": "vdd_ip", "vss": "0"}
    deck = [setting.preamble("sdl step")]
    deck.append("Vip vdd_ip 0 {vdd}\nVcodehi code_hi 0 {vdd}\nVcodelo code_lo 0 0\n")
    pulses = pwl([0, 1, 0, 1, 0], 0.0, STEP_GAP, "{vdd}")
    deck.append(source("clk", "clk_in", pulses))
    deck.append("XMdrvp clk clk_in vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
                "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                "XMdrvn clk clk_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
                "ad=0.58 as=0.58 pd=4.58 ps=4.58\n")
    ports = sdl_ports(Codes(0, 0, 0, FINE_UNITS))
    ports.update({"in": "clk", "outd": "outd", "oute": "oute", **supply})
    deck.append(spice.instance("sdl", "sdl", setting.cells, ports) + "\n")
    for out in ("outd", "oute"):
        deck.append(f"XM{out}p {out}_load {out} vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                    "w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
                    f"XM{out}n {out}_load {out} 0 0 sky130_fd_pr__nfet_01v8 "
                    "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                    f"Cw{out} {out} 0 20f\n")
    saves = ["v(clk)", "v(outd)", "v(oute)"]
    deck.append(".save " + " ".join(saves) + f"\n.tran 10p {5 * STEP_GAP:.4e} 0 20p\n.control\n"
                "set wr_singlescale\nset wr_vecnames\noption numdgt=8\nrun\n"
                f"wrdata step.txt {' '.join(saves)}\n.endc\n.end\n")
    spice.run("".join(deck), setting.folder, "step")
    waves = spicedata.read(setting.folder / "step.txt", ["clk", "outd", "oute"])
    half = setting.vdd / 2
    time = waves["scale"]
    delay_zero = isolated_delay(time, waves["clk"], waves["outd"], half)
    delay_full = isolated_delay(time, waves["clk"], waves["oute"], half)
    step = (delay_full - delay_zero) / FINE_UNITS
    if not step > 0:
        raise spice.SimulationError(f"the fine code does not add delay ({step * 1e12:.2f} ps)")
    return step, delay_zero


# WAVEFORM HELPERS

def isolated_delay(time, source, delayed, threshold, skip=2):
    """Mean delay from each input transition past the first `skip` to the first output transition
    of the same direction after it. The path must not invert, and each output edge must come
    before the next input edge, so that no edge pairs with the wrong one."""
    def transitions(volts):
        rising = eye.crossings(time, volts, threshold, True)
        falling = eye.crossings(time, volts, threshold, False)
        edges = np.concatenate((rising, falling))
        directions = np.concatenate((np.ones(len(rising)), -np.ones(len(falling))))
        order = np.argsort(edges)
        return edges[order], directions[order]
    inputs, input_directions = transitions(source)
    outputs, output_directions = transitions(delayed)
    delays = []
    for index in range(skip, len(inputs)):
        following = np.nonzero(outputs > inputs[index])[0]
        if not len(following):
            raise spice.SimulationError("an input edge reached no output edge")
        first = following[0]
        late = index + 1 < len(inputs) and outputs[first] > inputs[index + 1]
        if late or output_directions[first] != input_directions[index]:
            raise spice.SimulationError("an output edge does not follow its input edge")
        delays.append(outputs[first] - inputs[index])
    if len(delays) < 2:
        raise spice.SimulationError("too few edges to measure a delay")
    return float(np.mean(delays))


def phase(times):
    """Circular mean of times modulo one UI."""
    angles = 2 * np.pi * np.asarray(times) / UI
    return float(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * UI) % UI


def wrap(delta):
    return (delta + UI / 2) % UI - UI / 2


# CALIBRATION

def calibrate(setting, vref_ratio, step):
    """Place the data clocks at the centre of the DQ eye at the samplers and the edge clocks on its
    crossings, from one short training burst with the strobe at the DQ line's own code."""
    start = Codes(0, DQ_FINE, 0, DQ_FINE)
    bits = prbs.prbs7(TRAIN_BYTES * 8, seed=0x35)
    saves = ["v(dq)", "v(dqb)"] + [f"v({name})" for name in SAMPLER_PHASES]
    deck, _ = lane_deck(setting, start, bits, vref_ratio, saves, "training burst")
    spice.run(deck, setting.folder, "train")
    waves = spicedata.read(setting.folder / "lane.txt", [name[2:-1] for name in saves])
    data_start = FIRST_EDGE + (IDLE_BYTES + 1) * BYTE + RX_LATENCY
    half = setting.vdd / 2
    time = waves["scale"]

    def rising_after(names):
        edges = np.concatenate([eye.crossings(time, waves[name], half, True) for name in names])
        return edges[edges > data_start]
    # the samplers decide on dq - dqb, so its zero crossings bound the eye
    difference = waves["dq"] - waves["dqb"]
    crossing = np.concatenate([eye.crossings(time, difference, 0.0, rising)
                               for rising in (True, False)])
    crossing = crossing[crossing > data_start]
    data_edges = rising_after(SAMPLER_PHASES[:4])
    edge_edges = rising_after(SAMPLER_PHASES[4:])
    if len(crossing) < 8 or len(data_edges) < 8 or len(edge_edges) < 8:
        raise spice.SimulationError("training burst gave too few edges to place the clocks")
    eye_phase = phase(crossing)
    error_d = wrap(phase(data_edges) - eye_phase - UI / 2)
    error_e = wrap(phase(edge_edges) - eye_phase)
    codes = Codes(0, shift(start.fine_d, error_d, step), 0, shift(start.fine_e, error_e, step))
    codes.check()
    return codes, (error_d, error_e)


def shift(code, error, step):
    """Code that removes a timing error, moved by one UI where that keeps it in range."""
    target = code - round(error / step)
    per_ui = round(UI / step)
    if target < 0:
        target += per_ui
    elif target > FINE_UNITS:
        target -= per_ui
    return target


# LANE RUN

def run_lane(setting, codes, vref_ratio):
    data = prbs.prbs7(DATA_BYTES * 8)
    saves = (["v(dq_pad_tx)", "v(dq_pad_rx)", "v(dq_rxp)", "v(rclk)"]
             + [f"v(rd{index})" for index in range(8)] + ["vip#branch", "viq#branch"])
    deck, stop = lane_deck(setting, codes, data, vref_ratio, saves, "lane")
    cpu, _ = spice.run(deck, setting.folder, "lane")
    names = [name[2:-1] if name.startswith("v(") else name for name in saves]
    waves = spicedata.read(setting.folder / "lane.txt", names)
    time = waves["scale"]
    if time[-1] < 0.99 * stop:
        raise spice.SimulationError(f"the lane run stopped at {time[-1]:.3e} s")
    half = setting.vdd / 2
    preamble_start = FIRST_EDGE + IDLE_BYTES * BYTE

    # bits read at each rclk falling edge, the middle of the deserialiser's output word
    reads = eye.crossings(time, waves["rclk"], half, rising=False)
    received = []
    for moment in reads:
        for index in range(8):
            received.append(int(np.interp(moment, time, waves[f"rd{index}"]) > half))
    errors, compared, _ = prbs.compare(received, data, MIN_BITS)

    vref = vref_ratio * setting.vddq
    height, _ = eye.measure(time, waves["dq_pad_rx"], data, UI, preamble_start, vref)
    _, width = eye.measure(time, waves["dq_rxp"], data, UI, preamble_start, half)

    ones = np.nonzero(data == 1)[0]
    start = eye.first_rise(time, waves["dq_pad_tx"], vref, preamble_start) - ones[0] * UI
    power = energy.supply_power([setting.vdd, setting.vddq],
                                [waves["vip#branch"], waves["viq#branch"]])
    joules = energy.integrate(time, power, start, start + len(data) * UI)
    return {
        "bit_errors": errors,
        "bits_compared": compared,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width / UI,
        "energy_pj_per_bit": joules / len(data) * 1e12,
        "bits_simulated": round(stop / UI),
        "cpu_s_per_bit": cpu / (stop / UI),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name, when run outside signoff")
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    started = clock.time()
    try:
        setting = Setting()
        vref_ratio, levels = measure_midswing(setting)
        step, delay_zero = measure_step(setting)
        codes, (error_d, error_e) = calibrate(setting, vref_ratio, step)
        figures = run_lane(setting, codes, vref_ratio)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    print(f"training at code {DQ_FINE}: data clocks {error_d * 1e12:.1f} ps off the eye centre, "
          f"edge clocks {error_e * 1e12:.1f} ps off the crossings")
    print(f"vref_mv = {vref_ratio * setting.vddq * 1e3:.2f}")
    print(f"pad_high_mv = {levels[1] * 1e3:.2f}")
    print(f"sdl_step_ps = {step * 1e12:.3f}")
    print(f"sdl_delay_code0_ps = {delay_zero * 1e12:.1f}")
    print(f"code_sel_d = {codes.sel_d}")
    print(f"code_fine_d = {codes.fine_d}")
    print(f"code_sel_e = {codes.sel_e}")
    print(f"code_fine_e = {codes.fine_e}")
    print(f"code_dq_fine = {DQ_FINE}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
