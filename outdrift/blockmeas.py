import numpy as np

from outdrift import eye, spice, spicedata
from outdrift.lanedeck import (DQ_FINE, TRACK_ROOM, EDGE, FINE_UNITS, SOURCE_OHMS, STEP_CEILING,
                               SUPPLY, TAPS, UI, Codes, inverter_load, route, sdl_ports,
                               source)

SDL_START = 1e-9           # first input rise of the sdl deck
SDL_WIDTH = 1e-9           # input pulse of the sdl deck, long against a stage's edge
SDL_PERIOD = 6e-9          # input pulses of the sdl deck
SDL_SELECT = 4e-9          # a tap select changes this long after a falling input edge, with the
                           # chain settled up to its last tap
SDL_DRAIN = 8e-9           # after the last input edge, past the longest delay (full code at ss_hot)
DRIFT = 5e-12              # per UI, the data against the clocks in the back-end deck
DRIFT_UIS = 104            # a whole UI of drift and the first edges
BACKEND_START = 2e-9       # first clock and data edges of the back-end deck
FLAT_GAP = 4 * UI          # quiet data before the first data edge, so that edge is isolated
READ_AFTER = 3 * UI        # sampler outputs read this long after their clock edge
MISFIT_SHARE = 0.02        # most decisions that may disagree with the best decision lag


# MID-SWING

def measure_midswing(setting):
    """Pad levels of the terminated DQ link at DC; VREF is their middle, as a share of VDDQ."""
    deck = [setting.preamble("mid-swing")]
    deck.append("Vip vdd_ip 0 {vdd}\nViq vddq_ip 0 {vddq}\nVdin din_src 0 0\n"
                f"Rdin din_src din {SOURCE_OHMS}\n")
    deck.append(spice.instance("drv", "txdrv", setting.cells,
                               dict(din="din", pad="pad_tx", **SUPPLY)) + "\n")
    deck.append("Xline pad_tx pad_rx line_dq\n")
    deck.append(spice.instance("odt", "odt", setting.cells, dict(pad="pad_rx", **SUPPLY)) + "\n")
    deck.append(".dc Vdin 0 {vdd} {vdd}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                "option numdgt=8\nrun\nwrdata midswing.txt v(pad_rx)\n.endc\n.end\n")
    cpu, _ = spice.run("".join(deck), setting.folder, "midswing")
    levels = spicedata.read(setting.folder / "midswing.txt", ["pad_rx"])["pad_rx"]
    if len(levels) != 2 or not levels[1] > levels[0] + 0.05:
        raise spice.SimulationError(f"driver levels {levels} are not a low and a high")
    return float(levels.mean() / setting.vddq), levels, cpu


# DELAY LINE

def sdl_deck(setting):
    """One sdl driven by short pulses. The edge section sits at tap 0 and full code throughout;
    the data section sits at code 0 and steps through the taps, one pulse a tap, its select
    changing while the chain rests. The first pulse only lets the off units settle. A pulse is
    shorter than the line's delay, so the outputs pair with the inputs by their order."""
    pulses = 1 + TAPS
    rises = SDL_START + np.arange(pulses) * SDL_PERIOD
    if not SDL_WIDTH + SDL_SELECT < SDL_PERIOD:
        raise spice.SimulationError("the tap select must change before the next pulse")
    deck = [setting.preamble("sdl delays")]
    deck.append("* SUPPLIES AND CODES\nVip vdd_ip 0 {vdd}\n"
                "Vcodehi code_hi_src 0 {vdd}\nRcodehi code_hi_src code_hi 100\n"
                "Vcodelo code_lo_src 0 0\nRcodelo code_lo_src code_lo 100\n")
    deck.append("* TAP SELECT OF THE DATA SECTION\n")
    tap_of_pulse = [0] + list(range(TAPS))
    changes = rises[:-1] + SDL_WIDTH + SDL_SELECT
    for bit in range(3):
        bits = [tap >> bit & 1 for tap in tap_of_pulse]
        deck.append(source(f"seld{bit}", f"seld{bit}", steps(bits, changes, "{vdd}")))
    deck.append("* INPUT\n")
    edges = np.ravel(np.column_stack([rises, rises + SDL_WIDTH]))
    deck.append(source("clk", "clk_in", steps([0] + [1, 0] * pulses, edges, "{vdd}")))
    deck.append("XMdrvp clk clk_in vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
                "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                "XMdrvn clk clk_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
                "ad=0.58 as=0.58 pd=4.58 ps=4.58\n" + route("clk", "route_rx_sdl"))
    deck.append("* DELAY LINE, THE MASTER SECTION AT REST\n")
    ports = sdl_ports(Codes(0, 0, 0, FINE_UNITS, 0), enabled="de")
    ports.update({f"seld{bit}": f"seld{bit}" for bit in range(3)})
    ports.update({"in": "clk", "outd": "outd", "oute": "oute", "mpd": "mpd", "mpd_r": "mpd_r",
                  "mpd_f": "mpd_f", **SUPPLY})
    deck.append(spice.instance("sdl", "sdl", setting.cells, ports) + "\n")
    deck.append(inverter_load("outd", "route_sdl_pg") + inverter_load("oute", "route_sdl_pg"))
    for port in ("mpd", "mpd_r", "mpd_f"):
        if setting.has_port("sdl", port):
            deck.append(route(port, "route_logic"))
    deck.append("* ANALYSIS\n")
    saves = ["v(clk)", "v(outd)", "v(oute)"]
    deck.append(spice.transient(saves, edges[-1] + SDL_DRAIN, STEP_CEILING, "sdl.txt"))
    return "".join(deck)


def steps(levels, changes, high):
    """PWL that starts at levels[0] and takes levels[k + 1] at changes[k], with bench edges."""
    if len(changes) != len(levels) - 1 or np.any(np.diff(changes) <= EDGE):
        raise spice.SimulationError("a level change a level, each after the last one's edge")
    points = [(0.0, levels[0])]
    for moment, before, after in zip(changes, levels[:-1], levels[1:]):
        if after != before:
            points += [(moment, before), (moment + EDGE, after)]
    return "PWL(" + " ".join(f"{t:.4e} {high if level else 0}" for t, level in points) + ")"


class Line:
    """Delays of the sdl at the corner: fine step, code-0 delay, and each tap against tap 0."""

    def __init__(self, step, delay_zero, taps):
        self.step, self.delay_zero, self.taps = step, delay_zero, list(taps)

    def per_ui(self):
        return UI / self.step

    def delay(self, codes):
        """Delay of the data section at the given codes."""
        return self.delay_zero + self.taps[codes.sel_d] + codes.fine_d * self.step


def measure_sdl(setting):
    cpu, _ = spice.run(sdl_deck(setting), setting.folder, "sdl")
    waves = spicedata.read(setting.folder / "sdl.txt", ["clk", "outd", "oute"])
    time = waves["scale"]
    half = setting.vdd / 2
    data_delays = ordered_delays(time, waves["clk"], waves["outd"], half, skip=2)
    full_delays = ordered_delays(time, waves["clk"], waves["oute"], half, skip=2)
    return sdl_from_delays(data_delays, full_delays), cpu


def sdl_from_delays(data_delays, full_delays):
    """Fine step and tap delays from the per-edge delays of the sdl deck after its settling
    pulse: each rise and fall pair is the next tap of the data section, and the edge section gives
    the full-code delay on all of them."""
    expected = 2 * TAPS
    if not len(data_delays) == len(full_delays) == expected:
        raise spice.SimulationError(f"the sdl deck gave {len(data_delays)} measured edges, "
                                    f"not {expected}")
    pairs = np.asarray(data_delays).reshape(TAPS, 2).mean(axis=1)
    delay_zero = float(pairs[0])
    step = (float(np.mean(full_delays)) - delay_zero) / FINE_UNITS
    if not step > 0:
        raise spice.SimulationError(f"the fine code does not add delay ({step * 1e12:.2f} ps)")
    taps = pairs - delay_zero
    if np.any(np.diff(taps) <= 0):
        raise spice.SimulationError("the tap delays do not rise with the tap")
    return Line(step, delay_zero, taps)


# PHASE GENERATOR AND SAMPLERS

def backend_deck(setting):
    """Phase generator and eight samplers, as in the lane, with deser's input loads. ckd and cke
    carry the same 1 GHz strobe; dqin toggles every UI plus DRIFT after a quiet start, so the data
    crosses every sampling point once over the run."""
    stop = data_edges()[-1] + 4 * UI
    deck = [setting.preamble("phase generator and samplers")]
    deck.append("* SUPPLIES\nVip vdd_ip 0 {vdd}\n")
    deck.append("* STIMULUS\n")
    deck.append(source("rst", "pg_rst", f"PWL(0 {{vdd}} {BACKEND_START / 2:.4e} {{vdd}} "
                                        f"{BACKEND_START / 2 + EDGE:.4e} 0)"))
    for name in ("ckd", "cke"):
        start = BACKEND_START - EDGE / 2
        deck.append(source(name, f"{name}_src", f"PULSE({{vdd}} 0 {start:.4e} {EDGE:.3e} "
                                                f"{EDGE:.3e} {UI - EDGE:.4e} {2 * UI:.4e})"))
    points = ["0 {vdd}"]
    level = 1
    for edge in data_edges():
        points += [f"{edge - EDGE / 2:.5e} {{vdd}}" if level else f"{edge - EDGE / 2:.5e} 0",
                   f"{edge + EDGE / 2:.5e} 0" if level else f"{edge + EDGE / 2:.5e} {{vdd}}"]
        level = 1 - level
    deck.append(source("dqin", "dqin_src", f"PWL({' '.join(points)})"))
    deck.append("* sdl output drivers\n")
    for name in ("ckd", "cke", "dqin"):
        deck.append(f"XMdrv_{name}n {name} {name}_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                    "ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                    f"XMdrv_{name}p {name} {name}_src vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                    "w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98\n"
                    + route(name, "route_sdl_pg"))
    deck.append("* PHASE GENERATOR AND SAMPLERS\n")
    phases = {name: name for name in _phases()}
    deck.append(spice.instance("pg", "phgen", setting.cells,
                               dict(ckd="ckd", cke="cke", rst="pg_rst", dqin="dqin", rclk="rclk",
                                    dq="dq", dqb="dqb", **phases, **SUPPLY)) + "\n")
    for index, phase in enumerate(_phases()):
        deck.append(spice.instance(f"smp{index}", "sampler", setting.cells,
                                   dict(inp="dq", inn="dqb", clk=phase, q=f"s{index}",
                                        qb=f"sb{index}", **SUPPLY)) + "\n")
        deck.append(f"Cqb{index} sb{index} 0 8f\n")
    deck.append("* ROUTES, AS IN THE LANE\n")
    deck.append(route("dq", "route_dq_smp") + route("dqb", "route_dq_smp")
                + "".join(route(name, "route_clock") for name in _phases())
                + "".join(route(f"s{index}", "route_logic") for index in range(8))
                + route("rclk", "route_logic"))
    deck.append("* deser's clock buffers on the phases it takes and rclk\n")
    for port in spice.ports(setting.cells, "deser"):
        if port in phases or port == "rclk":
            deck.append(f"XMdes_{port}n des_{port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 "
                        "l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
                        f"XMdes_{port}p des_{port} {port} vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                        "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    deck.append("* ANALYSIS\n")
    saves = (["v(ckd)", "v(cke)", "v(dqin)", "v(dq)", "v(dqb)"]
             + [f"v({name})" for name in _phases()] + [f"v(s{index})" for index in range(8)])
    deck.append(spice.transient(saves, stop, STEP_CEILING, "backend.txt"))
    return "".join(deck)


def _phases():
    return ("ckd0", "ckd1", "ckd2", "ckd3", "cke0", "cke1", "cke2", "cke3")


def data_edges():
    """dqin transitions of the back-end deck: quiet, then toggling every UI plus DRIFT."""
    first = BACKEND_START + FLAT_GAP + UI / 4
    return first + np.arange(DRIFT_UIS) * (UI + DRIFT)


class Backend:
    """Delays of the phase generator and the samplers' decision points, from the back-end deck.
    The clock delays are known modulo one UI and taken nearest the data delay. lag_d and lag_e:
    how long before a ckd or cke edge at the phase generator a dqin transition must come for the
    data or edge samplers to see it, modulo one UI."""

    def __init__(self, clock_d, clock_e, data, decision_d, decision_e):
        self.clock_d, self.clock_e, self.data = clock_d, clock_e, data
        self.decision_d, self.decision_e = decision_d, decision_e

    @property
    def lag_d(self):
        return (self.data - self.decision_d - self.clock_d) % UI

    @property
    def lag_e(self):
        return (self.data - self.decision_e - self.clock_e) % UI


def measure_backend(setting):
    cpu, _ = spice.run(backend_deck(setting), setting.folder, "backend")
    names = ["ckd", "cke", "dqin", "dq", "dqb"] + list(_phases()) + [f"s{i}" for i in range(8)]
    waves = spicedata.read(setting.folder / "backend.txt", names)
    return backend_from_waves(waves, setting.vdd / 2), cpu


def backend_from_waves(waves, half):
    time = waves["scale"]
    data_in = np.sort(np.concatenate([eye.crossings(time, waves["dqin"], half, rising)
                                      for rising in (True, False)]))
    difference = waves["dq"] - waves["dqb"]
    data_out = np.sort(np.concatenate([eye.crossings(time, difference, 0.0, rising)
                                       for rising in (True, False)]))
    data = paired_delay(data_in, data_out)
    clocks, decisions = {}, {}
    for group, names in (("d", _phases()[:4]), ("e", _phases()[4:])):
        source = waves["ckd" if group == "d" else "cke"]
        inputs = np.concatenate([eye.crossings(time, source, half, rising)
                                 for rising in (True, False)])
        inputs = inputs[inputs > BACKEND_START]
        edges, bits = [], []
        for index, name in enumerate(names):
            rising = eye.crossings(time, waves[name], half, True)
            rising = rising[(rising > data_in[0]) & (rising + READ_AFTER < time[-1])]
            sampler = _phases().index(name)
            edges.append(rising)
            bits.append(np.interp(rising + READ_AFTER, time, waves[f"s{sampler}"]) > half)
        edges = np.concatenate(edges)
        bits = np.concatenate(bits)
        outputs = np.concatenate([eye.crossings(time, waves[name], half, True) for name in names])
        outputs = outputs[outputs > inputs[0]]
        # the phase generator's data copy matches its clock path well within half a UI
        clocks[group] = data + float(eye.wrap(circular_delay(inputs, outputs) - data, UI))
        lag = decision_lag(edges, bits, data_in, level_before=0, near=data)
        decisions[group] = data - lag
        if abs(decisions[group]) > UI / 2:
            raise spice.SimulationError("the samplers decide more than half a UI from their "
                                        "clock edge: a swapped polarity or a lost pairing")
    return Backend(clocks["d"], clocks["e"], data, decisions["d"], decisions["e"])


def paired_delay(inputs, outputs):
    """Mean delay of a path whose edges may come closer than its delay: the first output edge
    after the first input edge gives the delay, and each further input edge pairs with the output
    edge nearest to its time plus that delay."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    if len(inputs) < 2 or len(outputs) < len(inputs):
        raise spice.SimulationError("too few edges to measure a data delay")
    after = outputs[outputs > inputs[0]]
    if not len(after):
        raise spice.SimulationError("the data reached no output edge")
    first = after[0] - inputs[0]
    nearest = np.abs(outputs[None, :] - (inputs[:, None] + first)).argmin(axis=1)
    if len(set(nearest.tolist())) != len(inputs):
        raise spice.SimulationError("two data edges pair with the same output edge")
    delays = outputs[nearest] - inputs
    if np.ptp(delays) > UI / 2:
        raise spice.SimulationError("the data delay wanders by more than half a UI")
    return float(np.mean(delays))


def circular_delay(inputs, outputs):
    """Delay modulo one UI between two edge trains on the UI grid, from their circular means."""
    if len(inputs) < 4 or len(outputs) < 4:
        raise spice.SimulationError("too few clock edges to measure a clock delay")
    return (eye.phase(outputs, UI) - eye.phase(inputs, UI)) % UI


def decision_lag(clock_edges, bits, data_edges, level_before, near, resolution=0.5e-12):
    """How long before its clock edge a data transition must come for a sampler to see it.

    A decision at clock edge t reads the data level at t - lag; the data level starts at
    level_before and toggles at each of data_edges. The lag is searched within one data period
    around `near` and is the middle of the span of lags with the fewest disagreeing decisions.
    Too many disagreements at the best lag mean that the samplers do not follow the data.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    bits = np.asarray(bits).astype(int)
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if clock_edges.shape != bits.shape or len(clock_edges) < 16 or len(data_edges) < 4:
        raise spice.SimulationError("too few decisions to place the sampling point")
    period = 2 * float(np.median(np.diff(data_edges)))
    lags = np.arange(near - period / 2, near + period / 2, resolution)
    moments = clock_edges[None, :] - lags[:, None]
    # the data edges decide only inside their span; decisions outside it say nothing
    inside = (clock_edges - near > data_edges[0] + period) & (clock_edges - near < data_edges[-1]
                                                             - period)
    if inside.sum() < 16:
        raise spice.SimulationError("too few decisions inside the data run")
    levels = (level_before + np.searchsorted(data_edges, moments)) % 2
    misfits = (levels[:, inside] != bits[None, inside]).sum(axis=1)
    best = misfits.min()
    if best > MISFIT_SHARE * inside.sum():
        raise spice.SimulationError(f"{best} of {inside.sum()} decisions disagree with every "
                                    "sampling point: the samplers do not follow the data")
    chosen = lags[misfits == best]
    if np.ptp(chosen) > period / 4:
        raise spice.SimulationError("the decisions fit sampling points far apart")
    return float((chosen.min() + chosen.max()) / 2)


# CODE PLACEMENT

def place(line, backend, skew):
    """Codes that put the data samplers' decisions at the centre of the DQ eye and the edge
    samplers' half a UI after them.

    At the sdl outputs a strobe edge leads to a decision that reads the DQ line's output lag
    earlier, and the strobe and DQ paths differ by the line skew, the tap and the fine code:
        tap_d + (fine_d - DQ_FINE) * step = skew + lag_d + UI / 2   (modulo one UI)
    The edge samplers decide half a UI after the data samplers, never before, because deser's
    holding latch for the first data sample closes on an edge clock:
        tap_e + fine_e * step = tap_d + fine_d * step + UI / 2 + lag_e - lag_d
    The lowest tap with a data code that leaves the master code (one UI above) within range wins,
    with the lowest data code that keeps TRACK_ROOM codes below it for tracking (fewer units on
    keep the strobe's own rise-fall difference and power low), or failing that the highest one
    below, and the edge section takes the same tap or the next one that holds its code. Without such a tap, the data code is nearest the middle
    of the whole range and the master code is capped.
    """
    per_ui = line.per_ui()
    master_room = FINE_UNITS - round(per_ui)

    def data_codes(tap):
        base = DQ_FINE + ((skew + backend.lag_d + UI / 2 - line.taps[tap]) % UI) / line.step
        found = []
        turn = int(np.floor(-base / per_ui))
        while base + turn * per_ui <= FINE_UNITS + 0.5:
            code = round(base + turn * per_ui)
            if 0 <= code <= FINE_UNITS:
                found.append(code)
            turn += 1
        return found

    def edge_codes(tap, fine_d):
        target = line.taps[tap] + fine_d * line.step + UI / 2 + backend.lag_e - backend.lag_d
        for sel_e in range(tap, len(line.taps)):
            fine_e = round((target - line.taps[sel_e]) / line.step)
            if 0 <= fine_e <= FINE_UNITS:
                return sel_e, fine_e
        return None

    def choose(limit):
        for tap in range(len(line.taps)):
            data = [code for code in data_codes(tap) if code <= limit]
            for fine_d in sorted(data, key=lambda code: (code < TRACK_ROOM, abs(code - TRACK_ROOM))):
                edge = edge_codes(tap, fine_d)
                if edge:
                    return Codes(tap, fine_d, edge[0], edge[1],
                                 min(fine_d + round(per_ui), FINE_UNITS))
        return None

    codes = choose(master_room) if master_room >= 0 else None
    codes = codes or choose(FINE_UNITS)
    if codes is None:
        raise spice.SimulationError("no tap and code place the strobe")
    codes.check()
    return codes


def ordered_delays(time, source, delayed, threshold, skip=0):
    """Delay from each input transition past the first `skip` to the output transition of the
    same rank. A delay line keeps its edges in order, so the k-th output edge belongs to the k-th
    input edge even when edges overlap in the line; the path must not invert, lose or add an
    edge."""
    inputs, input_directions = eye.edges(time, source, threshold)
    outputs, output_directions = eye.edges(time, delayed, threshold)
    if len(outputs) != len(inputs):
        raise spice.SimulationError(f"{len(inputs)} input edges gave {len(outputs)} output edges")
    if len(inputs) <= skip:
        raise spice.SimulationError("no input edge left to measure")
    if np.any(output_directions != input_directions):
        raise spice.SimulationError("an output edge does not follow its input edge")
    delays = (outputs - inputs)[skip:]
    if np.any(outputs - inputs <= 0):
        raise spice.SimulationError("an output edge comes before its input edge")
    return np.array(delays)
