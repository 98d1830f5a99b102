"""Short block decks for the model's figures, each run once a corner with its drift points.

Drift points run in the same ngspice session as the corner: the control block sets the
temperature with `option temp` and every supply and code source with `alter`, so the kit's
devices are set up once. `option temp` gives the same operating point as a header's `.temp`
(checked on a kit NMOS at 27 and 105 C), and measure_sdl fails unless the delay moves with the
supply the way CMOS must.
"""

import re

import numpy as np

from outdrift import corners, drawn, eye, prbs, spice, spicedata
from outdrift.lanedeck import (DQ_FINE, EDGE, SOURCE_OHMS, SUPPLY, TAPS, UI, Codes,
                               inverter_load, pwl, route, sdl_dq_ports, sdl_ports, source)

FIGURE = re.compile(r"^fig (\w+) (\S+)\s*$", re.M)
STEP_CEILING = 20e-12
# With bypass on, the operating point of the sdl deck at ff, -40 C and 1.89 V came out of true
# gmin stepping with every chain node near half the supply and the driven input at 0.78 V, and
# the line then gave negative delays; without bypass dynamic gmin stepping finds the rest state.
NO_BYPASS = "option bypass=0\n"

# SDL DECK TIMING
SDL_FIRST = 0.5e-9          # first input rise; the input rests low before it
SDL_PULSES = 2              # 1 GHz periods a run; the second is the settled edge
SDL_TAIL = 0.4e-9           # after the last expected output edge
SDL_CEILING = 20e-12        # the lane's; 50 ps moved the delays by 20 to 80 ps at tt
# longest code-0 delay at tap 0 and fine step of each process at its corners, 5% low supply
# and 15% margin (sdl deck of the datasheet: 3.08, 4.08 and 2.59 ns; 5.9, 10.6 and 3.3 ps)
SDL_BOUNDS = {"tt": (4.0e-9, 7.5e-12), "ss": (5.3e-9, 14e-12), "ff": (3.4e-9, 4.5e-12)}
SDL_DELAY_BOUND = 5.3e-9

# LINK DECK PATTERN
LINK_START = 1e-9           # bit 0 leaves the source here
LINK_LEAD = 8               # zeros before the single pulse
PULSE_SPAN = 24             # UIs of pulse response kept
PULSE_STEP = 5e-12
LINK_PRBS = 48
PULSE_FIT = 25e-12          # largest pad crossing error of the superposed pulses; the
                            # N-over-N driver's falling edges come up to 14 ps early at tt

# DQ PATH DECK
PATH_BITS = 48              # PRBS7 bits after the lead
PATH_LEAD = 8
CLOCK_DRIFT = 24e-12        # per strobe period, the bench strobe against the data, so the
                            # sampling points cross more than a UI of data over the run
CLOCK_START = 2e-9
MATCH_WINDOW = 0.75 * UI    # a delayed crossing this far from the path's delay is not its edge's


def printed(log, names):
    """The `fig NAME VALUE` lines of a control block; each name once, every one there."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise spice.SimulationError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise spice.SimulationError(f"figure {name} is no number: {value}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"the deck printed no {', '.join(missing[:4])}")
    return found


def environments(setting, points):
    """(label, temperature or None, supply) of the corner and then each drift point."""
    return [("c", None, setting.vdd)] + [(f"p{index}", temp, vdd)
                                         for index, (temp, vdd) in enumerate(points)]


# DELAY LINE

PARKED = "model_fine_parked"
SECTION_INSTANCES = {"d": "xfine_data", "e": "xfine_edge", "m": "xfine_master"}


def parked_cells(cells, enabled):
    """Subcircuits of an sdl whose sections outside `enabled` are cut down to what a parked
    section shows its neighbours: its input NAND2 on the tap and the first stage on n0. With its
    enable low a section rests whole, so the tap's load and the output's level are those of the
    cell, and the simulator skips some 640 MOSFETs a section that would be loaded at every time
    point. Returns (name of the cut sdl, netlist text to add)."""
    name = "model_sdl_" + "".join(sorted(enabled))
    if drawn.form(cells, "sdl") == drawn.EXTRACTED:
        return name, parked_flat(cells, enabled, name)
    joined = re.sub(r"\n\+", " ", cells)
    fine = re.search(r"^\.subckt sdl_fine\b.*?^\.ends", joined, re.M | re.S | re.I)
    whole = re.search(r"^\.subckt sdl\b.*?^\.ends", joined, re.M | re.S | re.I)
    if not fine or not whole:
        raise spice.SimulationError("the netlist has no sdl or sdl_fine subcircuit")
    lines = fine.group(0).splitlines()
    keep = [line for line in lines[1:] if re.match(r"(XNain|XNbin|XPain|XPbin|XNs1|XPs1)\s", line)]
    if len(keep) != 6:
        raise spice.SimulationError("the fine section's input gate and first stage are not "
                                    "where the parked stand-in expects them")
    keep = [re.sub(r"^(X[NP]s1) n1 ", r"\1 y ", line) for line in keep]
    stub = [lines[0].replace("sdl_fine", PARKED, 1)] + keep + [".ends " + PARKED]
    body = whole.group(0).splitlines()
    body[0] = re.sub(r"^\.subckt sdl\b", f".subckt {name}", body[0], flags=re.I)
    for section, instance in SECTION_INSTANCES.items():
        if section in enabled:
            continue
        found = [index for index, line in enumerate(body)
                 if line.lower().startswith(instance + " ")]
        if len(found) != 1 or not body[found[0]].rstrip().endswith(" sdl_fine"):
            raise spice.SimulationError(f"no single instance {instance} of sdl_fine in the sdl")
        body[found[0]] = body[found[0]].rstrip()[:-len("sdl_fine")] + PARKED
    text = "\n".join(stub + body) + "\n"
    return name, "\n".join(wrap(line) for line in text.splitlines()) + "\n"


# EXTRACTED SDL
# Magic's extraction is one flat subcircuit whose devices are renumbered, so its parts are found
# by their nets: the net n of the schematic's instance xfine_edge is xfine_edge_n there.

def flat_cell(cells, cell="sdl"):
    """Header and device lines of a flat subcircuit, continuations joined, comments dropped."""
    joined = re.sub(r"\n[ \t]*\+", " ", cells)
    whole = re.search(rf"^\.subckt {cell}\b.*?^\.ends", joined, re.M | re.S | re.I)
    if not whole:
        raise spice.SimulationError(f"the netlist has no {cell} subcircuit")
    lines = whole.group(0).splitlines()
    body = [line for line in lines[1:-1] if line.strip() and not line.lstrip().startswith("*")]
    return lines[0], body


def flat_nets(line):
    """The nets of one device line: two for R and C, all but the model for a subcircuit call."""
    words = [word for word in line.split() if "=" not in word]
    if words[0][0].lower() in "rc":
        return words[1:3]
    return words[1:-1]


def is_mos(line):
    return re.search(r"\ssky130_fd_pr__[np]fet_\w+(\s|$)", line) is not None


def flat_gate(line):
    return flat_nets(line)[1] if is_mos(line) else None


def section_output(body, instance):
    """The net that a section's output driver drives: the one outside the section on the
    devices whose gate is the section's last node."""
    last = f"{instance}_n64"
    outputs = {net for line in body if flat_gate(line) == last
               for net in flat_nets(line) if not net.startswith(instance + "_")} - {"vdd", "vss"}
    if len(outputs) != 1:
        raise spice.SimulationError(f"the output of {instance} in the extracted sdl is not one net: "
                                    f"{sorted(outputs)}")
    return outputs.pop()


def parallel_key(line):
    """A transistor's terminals and model, with drain and source unordered: fingers that the
    layout draws in parallel give one key, as LVS merges them."""
    fields = line.split()
    drain, gate, source, bulk, model = fields[1:6]
    return model.lower(), frozenset((drain, source)), gate, bulk


def parked_flat(cells, enabled, name):
    """parked_cells on Magic's extraction: each parked section keeps the devices and wires that
    touch only its n0, its NAND2's inner node and n1, with n1 joined to the section's output,
    as the schematic's stand-in joins its first stage to y."""
    head, body = flat_cell(cells)
    for section, instance in SECTION_INSTANCES.items():
        if section in enabled:
            continue
        prefix = instance + "_"
        kept_inner = {prefix + "n0", prefix + "xin", prefix + "n1"}
        output = section_output(body, instance)
        kept = []
        for line in body:
            nets = flat_nets(line)
            inside = [net for net in nets if net.startswith(prefix)]
            if all(net in kept_inner for net in inside):
                kept.append(line)
        gates = {parallel_key(line) for line in kept if is_mos(line)
                 and any(net.startswith(prefix) for net in flat_nets(line))}
        if len(gates) != 6:
            raise spice.SimulationError(f"the parked {instance} keeps {len(gates)} transistors of the "
                                        "extracted sdl, not its input gate and first stage (6)")
        body = [re.sub(rf"(?<=\s){re.escape(prefix)}n1(?=\s|$)", output, line) for line in kept]
    head = re.sub(r"^\.subckt sdl\b", f".subckt {name}", head, flags=re.I)
    return "\n".join(wrap(line) for line in [head] + body + [f".ends {name}"]) + "\n"


def detector_flat(cells):
    """detector_cells on Magic's extraction: the devices and wires reached forward from the
    section outputs (a device whose gate is a reached net adds its other nets), and no more."""
    head, body = flat_cell(cells)
    ports = {"outd", "outm", "oute", "mpd_r", "mpd_f", "vdd", "vss"}
    reached, grew = {"outd", "outm", "oute"}, True
    while grew:
        grew = False
        for line in body:
            if flat_gate(line) in reached:
                new = set(flat_nets(line)) - reached - {"vdd", "vss"}
                if new:
                    reached |= new
                    grew = True
    inside = reached | {"vdd", "vss"}
    part = [line for line in body if set(flat_nets(line)) <= inside
            and (not is_mos(line) or flat_gate(line) in reached)]
    outer = set(spice.ports(cells, "sdl")) - ports
    if reached & outer:
        raise spice.SimulationError(f"the detector section reaches past its ports: {sorted(reached & outer)}")
    if not any(line for line in part if is_mos(line) and "mpd_r" in flat_nets(line)):
        raise spice.SimulationError("no detector flop drives mpd_r in the extracted sdl")
    text = [".subckt model_mpd outd outm oute mpd_r mpd_f vdd vss"] + part + [".ends model_mpd"]
    return "\n".join(wrap(line) for line in text) + "\n"


def output_flat(cells):
    """output_stage on Magic's extraction: the data section's last stage and driver, with the
    schematic's local names n63, n64 and y, which mpd_deck renames."""
    _, body = flat_cell(cells)
    instance = SECTION_INSTANCES["d"]
    output = section_output(body, instance)
    names = {f"{instance}_n63": "n63", f"{instance}_n64": "n64", output: "y"}
    stage = [line for line in body if flat_gate(line) in (f"{instance}_n63", f"{instance}_n64")
             and set(flat_nets(line)) <= set(names) | {"vdd", "vss"}]
    if len(stage) != 4:
        raise spice.SimulationError("the fine section's last stage and driver are not found in "
                                    "the extracted sdl")
    return [" ".join(names.get(word, word) for word in line.split()) for line in stage]


def wrap(line, width=100):
    if len(line) <= width:
        return line
    words, lines, current = line.split(), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current += (" " if current else "") + word
    lines.append(current)
    return "\n".join(lines)


def sdl_groups():
    """Thermometer lines of the data section in groups that switch together, so that a code of
    SDL_CODES is its first groups on."""
    from model.figures import SDL_CODES
    return [(low + 1, high) for low, high in zip(SDL_CODES, SDL_CODES[1:])]


def sdl_runs(points):
    """(tag, environment, code) of every transient of the sdl deck."""
    from model.figures import DRIFT_CODES, SDL_CODES
    runs = [(f"c_code{code}", "c", code) for code in SDL_CODES]
    for index in range(len(points)):
        runs += [(f"p{index}_code{code}", f"p{index}", code) for code in DRIFT_CODES]
    return runs


def sdl_deck(setting, points):
    groups = sdl_groups()
    name, extra = parked_cells(setting.cells, "d")
    deck = [setting.preamble("sdl data section, codes, taps and drift points")]
    deck.append("* DELAY LINE WITH ITS PARKED SECTIONS CUT DOWN\n" + extra)
    deck.append("* SUPPLIES AND CODE LEVELS\nVip vdd_ip 0 {vdd}\n"
                "Vcodehi code_hi_src 0 {vdd}\nRcodehi code_hi_src code_hi 100\n"
                "Vcodelo code_lo_src 0 0\nRcodelo code_lo_src code_lo 100\n")
    deck.append("* FINE GROUPS, SET BY THE CONTROL BLOCK\n")
    for index in range(len(groups)):
        deck.append(f"Vgrp{index} grp{index}_src 0 0\nRgrp{index} grp{index}_src grp{index} 100\n")
    deck.append("* INPUT\n* two 1 GHz periods after rest, at the supply of the moment\n")
    deck.append(f"Vpat pat 0 PULSE(1 0 {SDL_FIRST - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                f"{UI - EDGE:.4e} {2 * UI:.4e} {SDL_PULSES})\n"
                "Bin clk_src 0 V = v(vdd_ip) * v(pat)\nRin clk_src clk_in 100\n")
    deck.append("XMdrvp clk clk_in vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
                "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                "XMdrvn clk clk_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
                "ad=0.58 as=0.58 pd=4.58 ps=4.58\n" + route("clk", "route_rx_sdl"))
    deck.append("* DELAY LINE, DATA SECTION ON TAP 0\n")
    ports = sdl_ports(Codes(0, 0, 0, 0, 0), enabled="d")
    for index, (low, high) in enumerate(groups):
        for unit in range(low, high + 1):
            ports[f"fd{unit}"] = f"grp{index}"
    ports.update({"in": "clk", "outd": "outd", "oute": "oute", "mpd_r": "mpd_r",
                  "mpd_f": "mpd_f", **SUPPLY})
    deck.append(spice.instance("sdl", name, setting.cells + extra, ports) + "\n")
    deck.append(inverter_load("outd", "route_sdl_pg") + inverter_load("oute", "route_sdl_pg")
                + route("mpd_r", "route_logic") + route("mpd_f", "route_logic"))
    taps = [f"xsdl.tb{tap}" for tap in range(TAPS)]
    deck.append(".save v(clk) v(outd) " + " ".join(f"v({node})" for node in taps)
                + "\n.control\nset noaskquit\n" + NO_BYPASS)
    supplies = {label: (temp, vdd) for label, temp, vdd in environments(setting, points)}
    current = None
    for tag, label, code in sdl_runs(points):
        temp, vdd = supplies[label]
        if label != current:
            if temp is not None:
                deck.append(f"option temp={temp:g}\n")
            deck.append(f"alter vip dc={vdd:g}\nalter vcodehi dc={vdd:g}\n")
            current = label
        for index, (low, _) in enumerate(groups):
            deck.append(f"alter vgrp{index} dc={vdd if low <= code else 0:g}\n")
        bound, step = SDL_BOUNDS[corners.load()[setting.corner]["process"]]
        stop = SDL_FIRST + (SDL_PULSES * 2 - 1) * UI + bound + code * step + SDL_TAIL
        half = vdd / 2
        deck.append(f"tran 10p {stop:.4e} 0 {SDL_CEILING:.3e}\n")
        for edge, sense in (("r", "rise"), ("f", "fall")):
            for count in (1, SDL_PULSES):
                deck.append(f"meas tran in_{edge}{count} when v(clk)={half:g} {sense}={count}\n"
                            f"meas tran out_{edge}{count} when v(outd)={half:g} {sense}={count}\n"
                            f"let d_{edge}{count} = out_{edge}{count} - in_{edge}{count}\n"
                            f"echo fig {tag}_{edge}{count} $&d_{edge}{count}\n")
            if code == 0:
                # the buffer of each tap, inverted from its inner node, keeps the input's sense
                for tap in range(1, TAPS):
                    deck.append(
                        f"meas tran a{tap}_{edge} when v(xsdl.tb0)={half:g} {sense}={SDL_PULSES}\n"
                        f"meas tran b{tap}_{edge} when v(xsdl.tb{tap})={half:g} "
                        f"{sense}={SDL_PULSES}\n"
                        f"let g{tap}_{edge} = b{tap}_{edge} - a{tap}_{edge}\n"
                        f"echo fig {tag}_tap{tap}_{edge} $&g{tap}_{edge}\n")
        deck.append("destroy all\n")
    deck.append("rusage all\n.endc\n.end\n")
    return "".join(deck)


def measure_sdl(setting, points):
    runs = sdl_runs(points)
    names = [f"{tag}_{edge}{count}" for tag, *_ in runs for edge in "rf"
             for count in (1, SDL_PULSES)]
    names += [f"{tag}_tap{tap}_{edge}" for tag, _, code in runs if code == 0
              for tap in range(1, TAPS) for edge in "rf"]
    cpu = run(sdl_deck(setting, points), setting, "model_sdl")
    found = printed((setting.folder / "model_sdl.log").read_text(), names)
    result = sdl_figures(found, points, cpu)
    check_drift(setting, points, result)
    return result


def check_drift(setting, points, result):
    """The drift points must have run at their own supply and temperature: a lower supply makes
    the line slower and a higher one faster, and the temperature point must move it."""
    for (temp, vdd), point in zip(points, result["drift"]):
        moved = max((point["sdl_rise"][index] / result["sdl_rise"][code] - 1
                     for index, code in ((0, 0), (-1, -1))), key=abs)
        # at ss_cold the full code moved 13 ps of 6.6 ns at 105 C, while code 0 moved 256 ps
        if vdd < setting.vdd - 1e-3 and not moved > 0.01:
            raise spice.SimulationError(f"the line at {vdd} V is not slower than at the corner")
        if vdd > setting.vdd + 1e-3 and not moved < -0.01:
            raise spice.SimulationError(f"the line at {vdd} V is not faster than at the corner")
        if vdd == setting.vdd and abs(moved) < 0.005:
            raise spice.SimulationError(f"the line at {temp} C did not move from the corner")


def sdl_figures(found, points, cpu):
    from model.figures import DRIFT_CODES, SDL_CODES
    last = SDL_PULSES

    def delay(tag, edge):
        return found[f"{tag}_{edge}{last}"]

    result = {
        "sdl_rise": [delay(f"c_code{code}", "r") for code in SDL_CODES],
        "sdl_fall": [delay(f"c_code{code}", "f") for code in SDL_CODES],
        "first_rise": found[f"c_code{DQ_FINE}_r1"] - delay(f"c_code{DQ_FINE}", "r"),
        "first_fall": found[f"c_code{DQ_FINE}_f1"] - delay(f"c_code{DQ_FINE}", "f"),
        "cpu": cpu,
    }
    for edge, name in (("r", "tap_rise"), ("f", "tap_fall")):
        result[name] = [0.0] + [found[f"c_code0_tap{tap}_{edge}"] for tap in range(1, TAPS)]
    drift = []
    for index in range(len(points)):
        tag = f"p{index}"
        drift.append({
            "sdl_rise": [delay(f"{tag}_code{code}", "r") for code in DRIFT_CODES],
            "sdl_fall": [delay(f"{tag}_code{code}", "f") for code in DRIFT_CODES],
            "tap7_rise": found[f"{tag}_code0_tap7_r"],
            "tap7_fall": found[f"{tag}_code0_tap7_f"],
        })
    result["drift"] = drift
    return result


# LINK: DRIVER, LINE, PADS, TERMINATION AND RECEIVER

def link_bits():
    """Bits at the two driver inputs, one a UI from LINK_START: a single high bit after a quiet
    lead for the pulse response, then a long high and low run and PRBS7 on DQ for the receiver's
    delays, and the strobe toggling on DQS."""
    pulse = [0] * LINK_LEAD + [1] + [0] * PULSE_SPAN
    dq = pulse + [1] * 8 + [0] * 8 + [int(bit) for bit in prbs.prbs7(LINK_PRBS)] + [0] * 6
    dqs = pulse + [1, 0] * ((len(dq) - len(pulse) - 6) // 2) + [0] * 6
    return np.array(dq), np.array(dqs)


def link_supplies(heading, vref_ratio):
    """The link decks' rails and VREF, a share of VDDQ behind 1 kohm and 10 pF."""
    return (f"* {heading}\nVip vdd_ip 0 {{vdd}}\nViq vddq_ip 0 {{vddq}}\n"
            f"Vref vref_src 0 {{{vref_ratio:.6f}*vddq}}\nRref vref_src vref 1k\n"
            "Cref vref 0 10p\n")


def link_path(setting, lane):
    """Deck lines of one lane's driver, pads, line, ODT and receiver, from `{lane}_din` to the
    receiver outputs `{lane}_rxp` and `{lane}_rxn`."""
    return [spice.instance(f"drv_{lane}", "txdrv", setting.cells,
                           dict(din=f"{lane}_din", pad=f"{lane}_pad_tx", **SUPPLY)) + "\n",
            f"Xpadtx_{lane} {lane}_pad_tx pad\n"
            f"Xline_{lane} {lane}_pad_tx {lane}_pad_rx line_{lane}\n"
            f"Xpadrx_{lane} {lane}_pad_rx pad\n",
            spice.instance(f"odt_{lane}", "odt", setting.cells,
                           dict(pad=f"{lane}_pad_rx", **SUPPLY)) + "\n",
            spice.instance(f"rx_{lane}", "rx", setting.cells,
                           {"in": f"{lane}_pad_rx", "vref": "vref",
                            "outp": f"{lane}_rxp", "outn": f"{lane}_rxn", **SUPPLY}) + "\n"]


def link_deck(setting, vref_ratio):
    dq, dqs = link_bits()
    stop = LINK_START + len(dq) * UI
    deck = [setting.preamble("driver, line, pads, termination and receiver")]
    deck.append(link_supplies("SUPPLIES", vref_ratio))
    for lane, bits in (("dq", dq), ("dqs", dqs)):
        deck.append(f"* {lane.upper()} LINK\n")
        deck.append(source(f"{lane}din", f"{lane}_din",
                           pwl(list(bits), LINK_START, UI, "{vdd}")))
        deck += link_path(setting, lane)
        deck.append("* receiver outputs loaded like an sdl input and the lane's spare load\n"
                    + inverter_load(f"{lane}_rxp", "route_rx_sdl")
                    + inverter_load(f"{lane}_rxn", "route_rx_sdl"))
    saves = ["v(dq_pad_rx)", "v(dqs_pad_rx)", "v(dq_rxp)", "v(dqs_rxp)", "v(vref)"]
    deck.append(spice.transient(saves, stop, STEP_CEILING / 2, "model_link.txt"))
    return "".join(deck)


def superpose(pulse, step, bits, time, start=LINK_START, low=0.0):
    """Pad waveform of a bit stream from the pulse response of one high bit, on a time grid."""
    pulse = np.asarray(pulse, dtype=float)
    grid = np.arange(len(pulse)) * step
    wave = np.full(len(time), low)
    for index in np.nonzero(np.asarray(bits) == 1)[0]:
        wave += np.interp(time - start - index * UI, grid, pulse, left=0.0, right=0.0)
    return wave


def paired_edges(time, source, source_threshold, delayed, delayed_threshold, after):
    """Each source crossing after `after` with the delayed crossing of the same rank; both must
    have as many crossings, of the same directions."""
    inputs, senses = eye.edges(time, source, source_threshold)
    outputs, out_senses = eye.edges(time, delayed, delayed_threshold)
    keep_in, keep_out = inputs > after, outputs > after
    inputs, senses = inputs[keep_in], senses[keep_in]
    outputs, out_senses = outputs[keep_out], out_senses[keep_out]
    if len(inputs) != len(outputs) or len(inputs) < 8:
        raise spice.SimulationError(f"{len(inputs)} pad crossings gave {len(outputs)} receiver "
                                    "crossings")
    if np.any(senses != out_senses) or np.any(outputs <= inputs):
        raise spice.SimulationError("a receiver crossing does not follow its pad crossing")
    return inputs, outputs, senses


def matched_edges(time, source, source_threshold, delayed, delayed_threshold, after):
    """Each source crossing after `after` with the delayed crossing of the same direction that
    follows it at the path's delay, NaN where the delayed waveform never crossed (a lost
    transition). The delay is the one that matches the most source crossings within
    MATCH_WINDOW. Returns (inputs, outputs, senses, extra), extra the delayed crossings that no
    source crossing accounts for."""
    inputs, senses = eye.edges(time, source, source_threshold)
    outputs, out_senses = eye.edges(time, delayed, delayed_threshold)
    keep_in, keep_out = inputs > after, outputs > after
    inputs, senses = inputs[keep_in], senses[keep_in]
    outputs, out_senses = outputs[keep_out], out_senses[keep_out]
    if len(inputs) < 8:
        raise spice.SimulationError(f"only {len(inputs)} source crossings to match")
    if not len(outputs):
        return inputs, np.full(len(inputs), np.nan), senses, outputs
    gaps = outputs[None, :] - inputs[:, None]
    same = senses[:, None] == out_senses[None, :]
    candidates = np.unique(gaps[same & (gaps > 0)])
    best, best_count = None, -1
    for delay in candidates:
        near = same & (np.abs(gaps - delay) <= MATCH_WINDOW)
        count = int(np.count_nonzero(near.any(axis=1)))
        if count > best_count:
            best, best_count = delay, count
    if best is None:
        return inputs, np.full(len(inputs), np.nan), senses, outputs
    # centre the window on the median of each edge's nearest delay
    distance = np.where(same, np.abs(gaps - best), np.inf)
    nearest = np.argmin(distance, axis=1)
    found = distance[np.arange(len(inputs)), nearest] <= MATCH_WINDOW
    best = float(np.median(gaps[np.arange(len(inputs)), nearest][found]))
    matched = np.full(len(inputs), np.nan)
    used = np.zeros(len(outputs), dtype=bool)
    for row in range(len(inputs)):
        fits = same[row] & ~used & (np.abs(gaps[row] - best) <= MATCH_WINDOW)
        if fits.any():
            column = int(np.argmin(np.where(fits, np.abs(gaps[row] - best), np.inf)))
            matched[row] = outputs[column]
            used[column] = True
    return inputs, matched, senses, outputs[~used]


def slopes(time, volts, moments):
    """dV/dt of a waveform at given moments, over +-5 ps"""
    return (np.interp(moments + 5e-12, time, volts)
            - np.interp(moments - 5e-12, time, volts)) / 10e-12


def run(deck, setting, name):
    """An ngspice run and its CPU seconds by ngspice's own timers, which stay right while
    other runs go on beside it."""
    spice.run(deck, setting.folder, name)
    return spice.cpu_seconds(setting.folder / f"{name}.log")


def midswing(setting):
    """Pad levels of the terminated DQ link at DC, as the lane takes its VREF."""
    deck = [setting.preamble("mid-swing")]
    deck.append("Vip vdd_ip 0 {vdd}\nViq vddq_ip 0 {vddq}\nVdin din_src 0 0\n"
                f"Rdin din_src din {SOURCE_OHMS}\n")
    deck.append(spice.instance("drv", "txdrv", setting.cells,
                               dict(din="din", pad="pad_tx", **SUPPLY)) + "\n")
    deck.append("Xline pad_tx pad_rx line_dq\n")
    deck.append(spice.instance("odt", "odt", setting.cells, dict(pad="pad_rx", **SUPPLY)) + "\n")
    deck.append(".dc Vdin 0 {vdd} {vdd}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                "option numdgt=8\nrun\nrusage all\nwrdata model_midswing.txt v(pad_rx)\n"
                ".endc\n.end\n")
    cpu = run("".join(deck), setting, "model_midswing")
    levels = spicedata.read(setting.folder / "model_midswing.txt", ["pad_rx"])["pad_rx"]
    if len(levels) != 2 or not levels[1] > levels[0] + 0.05:
        raise spice.SimulationError(f"driver levels {levels} are not a low and a high")
    return float(levels.mean() / setting.vddq), levels, cpu


def measure_link(setting):
    vref_ratio, levels, cpu_dc = midswing(setting)
    cpu = run(link_deck(setting, vref_ratio), setting, "model_link")
    waves = spicedata.read(setting.folder / "model_link.txt",
                           ["dq_pad_rx", "dqs_pad_rx", "dq_rxp", "dqs_rxp"])
    time = waves["scale"]
    low = float(levels[0])
    origin = LINK_START + LINK_LEAD * UI
    grid = origin + np.arange(int(round(PULSE_SPAN * UI / PULSE_STEP))) * PULSE_STEP
    pulses = {lane: np.interp(grid, time, waves[f"{lane}_pad_rx"]) - low for lane in ("dq", "dqs")}
    vref = vref_ratio * setting.vddq
    after = origin + PULSE_SPAN * UI
    pads, outs, senses = paired_edges(time, waves["dq_pad_rx"], vref, waves["dq_rxp"],
                                      setting.vdd / 2, after)
    delays = outs - pads
    slope = slopes(time, waves["dq_pad_rx"], pads)
    dq, _ = link_bits()
    model = superpose(pulses["dq"], PULSE_STEP, dq, time, LINK_START, low)
    simulated, _ = eye.edges(time, waves["dq_pad_rx"], vref)
    predicted, _ = eye.edges(time, model, vref)
    simulated, predicted = simulated[simulated > after], predicted[predicted > after]
    if len(simulated) != len(predicted):
        raise spice.SimulationError("the pulse response predicts another number of pad crossings")
    fit_error = float(np.max(np.abs(predicted - simulated)))
    if fit_error > PULSE_FIT:
        raise spice.SimulationError(f"the pulse response places a pad crossing "
                                    f"{fit_error * 1e12:.1f} ps off the simulated one")
    return {
        "vref_ratio": float(vref_ratio), "pad_low": low, "pad_high": float(levels[1]),
        "pulse_step": PULSE_STEP,
        "pulse_dq": [round(float(value), 7) for value in pulses["dq"]],
        "pulse_dqs": [round(float(value), 7) for value in pulses["dqs"]],
        "rx_rise": float(delays[senses > 0].mean()), "rx_fall": float(delays[senses < 0].mean()),
        "pad_slew_rise": float(slope[senses > 0].mean()),
        "pad_slew_fall": float(slope[senses < 0].mean()),
        "checks": {"pulse_fit_s": fit_error},
        "cpu": cpu + cpu_dc,
    }


# LINK AT THE DRIFT POINTS

# kept short, since the deck runs once for the corner and once for each drift point
DRIFT_LEAD = 4              # zeros before the pattern of the link's drift deck
DRIFT_RUNS = 6              # a run of ones and one of zeros, for the pad levels
DRIFT_PRBS = 32
LINK_DRIFT_NAMES = ("dq_pad_rx", "dqs_pad_rx", "dq_rxp", "dqs_rxp")


def link_drift_bits():
    """Bits at the two driver inputs of the drift deck: a quiet lead, a long high and low run,
    then PRBS7 on DQ while DQS toggles."""
    lead = [0] * DRIFT_LEAD
    dq = (lead + [1] * DRIFT_RUNS + [0] * DRIFT_RUNS + [int(bit) for bit in prbs.prbs7(DRIFT_PRBS)]
          + [0] * 4)
    dqs = lead + [1, 0] * ((len(dq) - len(lead) - 4) // 2) + [0] * 4
    return np.array(dq), np.array(dqs)


def link_drift_deck(setting, points, vref_ratio):
    """The link of link_deck with its driver inputs and VREF following the supplies of the
    moment, run at the corner and at each drift point in one session: VDDQ steps with VDD by
    the corner's ratio, and VREF stays the corner's share of VDDQ, as the lane's bench sets it."""
    dq, dqs = link_drift_bits()
    stop = LINK_START + len(dq) * UI
    deck = [setting.preamble("driver, line, pads and receiver at the drift points")]
    deck.append(link_supplies("SUPPLIES, SET BY THE CONTROL BLOCK", vref_ratio))
    for lane, bits in (("dq", dq), ("dqs", dqs)):
        deck.append(f"* {lane.upper()} LINK\n")
        deck.append(f"V{lane}pat {lane}_pat 0 {pwl(list(bits), LINK_START, UI, 1)}\n"
                    f"B{lane}din {lane}_din_src 0 V = v(vdd_ip) * v({lane}_pat)\n"
                    f"R{lane}din {lane}_din_src {lane}_din {SOURCE_OHMS}\n")
        deck += link_path(setting, lane)
        deck.append(inverter_load(f"{lane}_rxp", "route_rx_sdl")
                    + inverter_load(f"{lane}_rxn", "route_rx_sdl"))
    saves = " ".join(f"v({name})" for name in LINK_DRIFT_NAMES)
    deck.append(f".save {saves}\n.control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n"
                "option numdgt=8\n")
    for label, temp, vdd in environments(setting, points):
        vddq = vdd * setting.vddq / setting.vdd
        if temp is not None:
            deck.append(f"option temp={temp:g}\n")
        deck.append(f"alter vip dc={vdd:g}\nalter viq dc={vddq:g}\n"
                    f"alter vref dc={vref_ratio * vddq:.6g}\n"
                    f"tran 10p {stop:.4e} 0 {STEP_CEILING:.3e}\n"
                    f"wrdata model_link_drift_{label}.txt {saves}\ndestroy all\n")
    deck.append("rusage all\n.endc\n.end\n")
    return "".join(deck)


def link_timing(waves, bits, vref, half):
    """Mean pad crossing after its bit's boundary at the driver input, rising and falling, for
    DQ and DQS; the receiver's mean delay after the pad on DQ; and the pad's level at the end of
    the long high and low runs."""
    time = waves["scale"]
    after = LINK_START + (DRIFT_LEAD - 1) * UI
    found = {}
    for lane, lane_bits in zip(("dq", "dqs"), bits):
        index = np.nonzero(lane_bits[1:] != lane_bits[:-1])[0] + 1
        edges, senses = eye.edges(time, waves[f"{lane}_pad_rx"], vref)
        keep = edges > after
        edges, senses = edges[keep], senses[keep]
        if len(edges) != len(index) or np.any(senses != np.where(lane_bits[index] == 1, 1, -1)):
            raise spice.SimulationError(f"the {lane} pad crossed {len(edges)} times for "
                                        f"{len(index)} transitions sent")
        lag = edges - (LINK_START + index * UI)
        found[f"{lane}_rise"] = float(lag[senses > 0].mean())
        found[f"{lane}_fall"] = float(lag[senses < 0].mean())
    pads, outs, senses = paired_edges(time, waves["dq_pad_rx"], vref, waves["dq_rxp"], half,
                                      after)
    found["rx_rise"] = float((outs - pads)[senses > 0].mean())
    found["rx_fall"] = float((outs - pads)[senses < 0].mean())
    ends = LINK_START + (DRIFT_LEAD + np.array([1, 2]) * DRIFT_RUNS) * UI - 20e-12
    found["high"], found["low"] = (float(value) for value in
                                   np.interp(ends, time, waves["dq_pad_rx"]))
    return found


def measure_link_drift(setting, points, vref_ratio):
    """Shifts of the pad crossings, the receiver's delay and the pad levels at each drift point
    from the corner, on the link_drift deck."""
    cpu = run(link_drift_deck(setting, points, vref_ratio), setting, "model_link_drift")
    bits = link_drift_bits()
    timing = {}
    for label, _, vdd in environments(setting, points):
        waves = spicedata.read(setting.folder / f"model_link_drift_{label}.txt",
                               LINK_DRIFT_NAMES)
        vref = vref_ratio * vdd * setting.vddq / setting.vdd
        timing[label] = link_timing(waves, bits, vref, vdd / 2)
    corner = timing["c"]
    shifts = []
    for label, _, _ in environments(setting, points)[1:]:
        point = timing[label]
        shifts.append({
            "pad_shift_rise": point["dq_rise"] - corner["dq_rise"],
            "pad_shift_fall": point["dq_fall"] - corner["dq_fall"],
            "dqs_shift_rise": point["dqs_rise"] - corner["dqs_rise"],
            "dqs_shift_fall": point["dqs_fall"] - corner["dqs_fall"],
            "rx_shift_rise": point["rx_rise"] - corner["rx_rise"],
            "rx_shift_fall": point["rx_fall"] - corner["rx_fall"],
            "pad_high_shift": point["high"] - corner["high"],
            "pad_low_shift": point["low"] - corner["low"]})
    return {"shifts": shifts, "cpu": cpu}


# MASTER DETECTORS

MPD_START = 1e-9
MPD_PERIODS = 72
MPD_FIRST_OFFSET = -100e-12   # master edge less the outd edge that samples it, first period
MPD_OFFSET_STEP = 2e-12       # added every strobe period; the flip points' resolution
MPD_READ = 0.8e-9             # a flop's output is read this long after its clock edge


def detector_cells(cells):
    """The sdl's master output load and its two detector flops with their input inverters, as
    a subcircuit of their own, so the flip points can be found on a small deck."""
    if drawn.form(cells, "sdl") == drawn.EXTRACTED:
        return detector_flat(cells)
    joined = re.sub(r"\n\+", " ", cells)
    whole = re.search(r"^\.subckt sdl\b.*?^\.ends", joined, re.M | re.S | re.I)
    if not whole:
        raise spice.SimulationError("the netlist has no sdl subcircuit")
    lines = whole.group(0).splitlines()
    # everything after the master section's instance: its output load and the detectors
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(SECTION_INSTANCES["m"] + " ")]
    if len(starts) != 1:
        raise spice.SimulationError("the sdl has no single master section instance")
    body = [line for line in lines[starts[0] + 1:-1] if line.strip() and not line.startswith("*")]
    if not any(line.lower().startswith("x") and line.endswith(" sdl_pd") for line in body):
        raise spice.SimulationError("no detector flop follows the master section in the sdl")
    outer = set(spice.ports(cells, "sdl")) - {"outd", "oute", "mpd_r", "mpd_f", "vdd", "vss"}
    for line in body:
        words = line.lower().split()
        if outer & set(words):
            raise spice.SimulationError(f"the detector section reaches past its ports: {line}")
    text = [".subckt model_mpd outd outm oute mpd_r mpd_f vdd vss"] + body + [".ends model_mpd"]
    return "\n".join(wrap(line) for line in text) + "\n"


def output_stage(cells):
    """The fine section's output driver, as the detectors see it."""
    if drawn.form(cells, "sdl") == drawn.EXTRACTED:
        return output_flat(cells)
    joined = re.sub(r"\n\+", " ", cells)
    fine = re.search(r"^\.subckt sdl_fine\b.*?^\.ends", joined, re.M | re.S | re.I)
    stage = [line for line in fine.group(0).splitlines() if re.match(r"X[NP](out|s64)\s", line)]
    if len(stage) != 4:
        raise spice.SimulationError("the fine section's last stage and driver are not found")
    return stage


def mpd_deck(setting):
    stage = output_stage(setting.cells)
    periods = np.arange(MPD_PERIODS)
    rises = MPD_START + periods * 2 * UI
    deck = [setting.preamble("master detector flops on a sliding master edge")]
    deck.append(detector_cells(setting.cells))
    deck.append("* SUPPLIES\nVip vdd_ip 0 {vdd}\n")
    deck.append("* OUTD AND OUTM THROUGH COPIES OF THE FINE SECTION'S LAST STAGE AND DRIVER\n")
    for node, shift in (("outd", np.zeros(MPD_PERIODS)),
                        ("outm", UI + MPD_FIRST_OFFSET + periods * MPD_OFFSET_STEP)):
        points = ["0 0"]
        for rise, lag in zip(rises, shift):
            for moment, before, after in ((rise + lag, 0, 1), (rise + UI + lag, 1, 0)):
                points += [f"{moment - EDGE / 2:.5e} {before * setting.vdd:g}",
                           f"{moment + EDGE / 2:.5e} {after * setting.vdd:g}"]
        deck.append(f"V{node} {node}_src 0 PWL({' '.join(points)})\n"
                    f"R{node} {node}_src {node}_n63 100\n")
        for line in stage:
            words = line.split()
            renamed = [{"y": node, "n64": f"{node}_n64", "n63": f"{node}_n63",
                        "vdd": "vdd_ip", "vss": "0"}.get(word, word) for word in words[1:5]]
            deck.append(" ".join([words[0] + "_" + node] + renamed + words[5:]) + "\n")
        deck.append(f"C{node}_n64 {node}_n64 0 12f\n")
    deck.append(inverter_load("outd", "route_sdl_pg"))
    deck.append("Xmpd outd outm oute_rest mpd_r mpd_f vdd_ip 0 model_mpd\nRoute oute_rest 0 1k\n"
                + route("mpd_r", "route_logic") + route("mpd_f", "route_logic"))
    stop = rises[-1] + 2 * UI + MPD_READ
    deck.append(spice.transient(["v(outd)", "v(outm)", "v(mpd_r)", "v(mpd_f)"], stop,
                                STEP_CEILING, "model_mpd.txt"))
    return deck, stop


def flip(offsets, early):
    """Offset at which a flop's reading turns from early to late: the middle of the zone where
    the two readings mix, which must be narrow and entered from early and left to late."""
    offsets, early = np.asarray(offsets), np.asarray(early, dtype=bool)
    order = np.argsort(offsets)
    offsets, early = offsets[order], early[order]
    if not early[0] or early[-1]:
        raise spice.SimulationError("a detector flop does not read early at the low end and late "
                                    "at the high end of the sweep")
    last_early = offsets[early].max()
    first_late = offsets[~early].min()
    if last_early - first_late > 10e-12:
        raise spice.SimulationError("a detector flop reads both ways over more than 10 ps")
    return float((last_early + first_late) / 2)


def measure_mpd(setting):
    text, stop = mpd_deck(setting)
    cpu = run("".join(text), setting, "model_mpd")
    waves = spicedata.read(setting.folder / "model_mpd.txt", ["outd", "outm", "mpd_r", "mpd_f"])
    time, half = waves["scale"], setting.vdd / 2
    d_rise = eye.crossings(time, waves["outd"], half, True)
    d_fall = eye.crossings(time, waves["outd"], half, False)
    m_rise = eye.crossings(time, waves["outm"], half, True)
    m_fall = eye.crossings(time, waves["outm"], half, False)
    count = MPD_PERIODS - 1
    if min(len(d_rise), len(d_fall), len(m_rise), len(m_fall)) < count:
        raise spice.SimulationError("the detector deck lost a strobe edge")
    # mpd_r: master fall of period k against the outd rise of period k + 1, read after it
    offset_r = m_fall[:count] - d_rise[1:count + 1]
    read_r = np.interp(d_rise[1:count + 1] + MPD_READ, time, waves["mpd_r"]) > half
    # mpd_f: master rise of period k against the outd fall of the same period
    offset_f = m_rise[:count] - d_fall[:count]
    read_f = np.interp(d_fall[:count] + MPD_READ, time, waves["mpd_f"]) > half
    return {"mpd_r_flip": flip(offset_r, ~read_r), "mpd_f_flip": flip(offset_f, read_f),
            "cpu": cpu}


# DQ PATH: RECEIVER, DQ DELAY LINE, PHASE GENERATOR AND SAMPLERS

PHASES = ("ckd0", "ckd1", "ckd2", "ckd3", "cke0", "cke1", "cke2", "cke3")
READ_AFTER = 3 * UI         # sampler outputs read this long after their clock edge


def path_bits():
    return np.array([0] * PATH_LEAD + [int(bit) for bit in prbs.prbs7(PATH_BITS)] + [0] * 4)


def phase_generator_and_samplers(setting, dqin):
    """The phase generator with its data input on `dqin`, the eight samplers with their qb
    loads, and the routes of dq, dqb, the clocks, the samples and rclk, as in the lane."""
    phases = {phase: phase for phase in PHASES}
    text = [spice.instance("pg", "phgen", setting.cells,
                           dict(ckd="ckd", cke="cke", rst="pg_rst", dqin=dqin, rclk="rclk",
                                dq="dq", dqb="dqb", **phases, **SUPPLY)) + "\n"]
    for index, phase in enumerate(PHASES):
        text.append(spice.instance(f"smp{index}", "sampler", setting.cells,
                                   dict(inp="dq", inn="dqb", clk=phase, q=f"s{index}",
                                        qb=f"sb{index}", **SUPPLY)) + "\n")
        text.append(f"Cqb{index} sb{index} 0 8f\n")
    text.append(route("dq", "route_dq_smp") + route("dqb", "route_dq_smp")
                + "".join(route(phase, "route_clock") for phase in PHASES)
                + "".join(route(f"s{index}", "route_logic") for index in range(8))
                + route("rclk", "route_logic"))
    return "".join(text)


def path_deck(setting, vref_ratio):
    bits = path_bits()
    stop = LINK_START + len(bits) * UI + 5 * UI + SDL_DELAY_BOUND
    deck = [setting.preamble("DQ path from the pad to the samplers, bench strobe clocks")]
    deck.append("* SUPPLIES\nVip vdd_ip 0 {vdd}\nViq vddq_ip 0 {vddq}\n"
                f"Vref vref_src 0 {{{vref_ratio:.6f}*vddq}}\nRref vref_src vref 1k\n"
                "Cref vref 0 10p\n"
                "Vcodehi code_hi_src 0 {vdd}\nRcodehi code_hi_src code_hi 100\n"
                "Vcodelo code_lo_src 0 0\nRcodelo code_lo_src code_lo 100\n")
    deck.append("* DQ LINK AND RECEIVER\n")
    deck.append(source("dqdin", "dq_din", pwl(list(bits), LINK_START, UI, "{vdd}")))
    deck.append(spice.instance("drv_dq", "txdrv", setting.cells,
                               dict(din="dq_din", pad="dq_pad_tx", **SUPPLY)) + "\n")
    deck.append("Xpadtx_dq dq_pad_tx pad\nXline_dq dq_pad_tx dq_pad_rx line_dq\n"
                "Xpadrx_dq dq_pad_rx pad\n")
    deck.append(spice.instance("odt_dq", "odt", setting.cells, dict(pad="dq_pad_rx", **SUPPLY))
                + "\n")
    deck.append(spice.instance("rx_dq", "rx", setting.cells,
                               {"in": "dq_pad_rx", "vref": "vref", "outp": "dq_rxp",
                                "outn": "dq_rxn", **SUPPLY}) + "\n")
    deck.append(route("dq_rxp", "route_rx_sdl") + inverter_load("dq_rxn", "route_rx_sdl"))
    deck.append("* DQ DELAY LINE AT ITS FIXED CODE\n")
    ports = sdl_dq_ports(DQ_FINE)
    ports.update({"in": "dq_rxp", "out": "dq_dly", **SUPPLY})
    deck.append(spice.instance("sdl_dq", "sdl_dq", setting.cells, ports) + "\n")
    deck.append(route("dq_dly", "route_sdl_pg"))
    deck.append("* BENCH STROBE CLOCKS, SLIDING AGAINST THE DATA\n")
    deck.append(source("rst", "pg_rst", f"PWL(0 {{vdd}} {CLOCK_START / 2:.4e} {{vdd}} "
                                        f"{CLOCK_START / 2 + EDGE:.4e} 0)"))
    period = 2 * UI + CLOCK_DRIFT
    deck.append(source("strobe", "strobe_src", f"PULSE({{vdd}} 0 {CLOCK_START - EDGE / 2:.4e} "
                                               f"{EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.5e} "
                                               f"{period:.5e})"))
    for node in ("ckd", "cke"):
        deck.append(f"XMdrv_{node}n {node} strobe_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                    "ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                    f"XMdrv_{node}p {node} strobe_src vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                    "w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98\n"
                    + route(node, "route_sdl_pg"))
    deck.append("* PHASE GENERATOR, SAMPLERS AND DESER'S INPUT LOADS\n")
    phases = {phase: phase for phase in PHASES}
    deck.append(phase_generator_and_samplers(setting, "dq_dly"))
    for port in spice.ports(setting.cells, "deser"):
        if port in phases or port == "rclk":
            deck.append(f"XMdes_{port}n des_{port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 "
                        "l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
                        f"XMdes_{port}p des_{port} {port} vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                        "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    saves = (["v(dq_rxp)", "v(dq_dly)", "v(dq)", "v(dqb)", "v(ckd)", "v(cke)", "v(xpg.ck_d)",
              "v(xpg.ckb_d)", "v(xpg.ck_e)", "v(xpg.ckb_e)"]
             + [f"v({phase})" for phase in PHASES] + [f"v(s{index})" for index in range(8)])
    deck.append(spice.transient(saves, stop, STEP_CEILING, "model_path.txt"))
    return "".join(deck)


def path_table(inputs, outputs, senses, runs, extra=()):
    """Mean delay of each direction by run length before the edge, and the share of each class
    that is lost: no crossing at the output, or spurious crossings after its own (each extra
    crossing is laid on the last edge that crossed before it)."""
    from model.figures import RUN_LENGTHS
    delays = outputs - inputs
    lost = np.isnan(outputs)
    crossed = np.nonzero(~lost)[0]
    for moment in extra:
        before = crossed[outputs[crossed] < moment]
        lost[before[np.argmax(outputs[before])] if len(before) else 0] = True
    table = {}
    for sense, name in ((1, "path_rise"), (-1, "path_fall")):
        row, shares = [], []
        for length in range(1, RUN_LENGTHS + 1):
            chosen = (senses == sense) & (runs == length)
            if not chosen.any():
                raise spice.SimulationError(f"no {name} edge after a run of {length}")
            shares.append(float(np.count_nonzero(lost & chosen) / np.count_nonzero(chosen)))
            found = delays[chosen & ~np.isnan(delays)]
            row.append(float(found.mean()) if len(found) else np.nan)
        row = np.array(row)
        # a class that never crossed keeps the mean of its direction, which the model never uses
        fallback = delays[(senses == sense) & ~np.isnan(delays)]
        if not len(fallback):
            fallback = delays[~np.isnan(delays)]
        if not len(fallback):
            raise spice.SimulationError("the DQ path's output crossed after no edge")
        row[np.isnan(row)] = float(fallback.mean())
        table[name] = [float(value) for value in row]
        table[f"{name.replace('path', 'path_lost')}"] = shares
    return table


def run_lengths(bits):
    """Index of every transition of a bit stream and the run of equal bits before it, capped."""
    from model.figures import RUN_LENGTHS
    bits = np.asarray(bits)
    index = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    previous = np.concatenate(([0], index[:-1]))
    return index, np.minimum(index - previous, RUN_LENGTHS)


def decision_offset(clock_edges, decided, time, difference, resolution=0.5e-12, closed=False):
    """Where after their clock edges samplers read a differential waveform: the middle of the
    span of offsets over which the fewest decisions disagree with its sign there. Returns the
    offset and the rms of a point spread evenly over that span, an upper bound of the samplers'
    aperture at the deck's resolution. With `closed` (the deck lost a transition, so the eye is
    shut and some decisions fit no point) the longest such span is taken whatever the misfits.
    Decisions that fit well but at offsets that form no single span (a shut or much distorted
    eye) give the longest span too; decisions that disagree with every point fail."""
    clock_edges, decided = np.asarray(clock_edges), np.asarray(decided, dtype=bool)
    offsets = np.arange(-UI / 2, UI / 2, resolution)
    levels = np.interp(clock_edges[None, :] + offsets[:, None], time, difference) > 0
    misfits = (levels != decided[None, :]).sum(axis=1)
    best = misfits.min()
    if closed:
        return longest_span(offsets, misfits == best)
    if best > 0.05 * len(decided):
        raise spice.SimulationError(f"{best} of {len(decided)} sampler decisions disagree with "
                                    "every sampling point")
    where = np.nonzero(misfits == best)[0]
    chosen = offsets[where]
    if np.ptp(chosen) > UI / 4 or where[-1] - where[0] + 1 != len(where):
        return longest_span(offsets, misfits == best)
    return float((chosen.min() + chosen.max()) / 2), float(np.ptp(chosen) / np.sqrt(12))


def longest_span(offsets, chosen):
    """Middle and rms spread of the longest run of chosen offsets."""
    runs, start = [], None
    for index, flag in enumerate(np.append(chosen, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    _, first, last = max(runs)
    return (float((offsets[first] + offsets[last]) / 2),
            float((offsets[last] - offsets[first]) / np.sqrt(12)))


def measure_backend(setting, points, link):
    from model import figures as model_figures
    from outdrift import path as dqpath
    cpu = run(path_deck(setting, link["vref_ratio"]), setting, "model_path")
    names = (["dq_rxp", "dq_dly", "dq", "dqb", "ckd", "cke", "xpg.ck_d", "xpg.ckb_d", "xpg.ck_e",
              "xpg.ckb_e"] + list(PHASES) + [f"s{index}" for index in range(8)])
    waves = spicedata.read(setting.folder / "model_path.txt", names)
    time, half = waves["scale"], setting.vdd / 2
    difference = waves["dq"] - waves["dqb"]
    bits = path_bits()
    after = LINK_START + (PATH_LEAD - 1) * UI
    rx_edges, dq_edges, senses, extra = matched_edges(time, waves["dq_rxp"], half, difference,
                                                      0.0, after)
    index, runs = run_lengths(bits)
    if len(index) != len(rx_edges):
        raise spice.SimulationError(f"{len(index)} transitions sent, {len(rx_edges)} received")
    table = path_table(rx_edges, dq_edges, senses, runs, extra)
    closed = bool(np.any(np.isnan(dq_edges)) or len(extra))
    data_in, data_out, _, _ = matched_edges(time, waves["dq_dly"], half, difference, 0.0, after)
    if np.all(np.isnan(data_out)):
        raise spice.SimulationError("dq - dqb crossed after no edge of the DQ delay line")
    data = float(np.nanmean(data_out - data_in))

    settle = CLOCK_START + 4e-9
    clocks, phases, decisions, spans = {}, {}, {}, []
    for group in ("d", "e"):
        inputs = np.sort(np.concatenate([eye.crossings(time, waves[f"ck{group}"], half, rising)
                                         for rising in (True, False)]))
        inputs = inputs[inputs > settle - 2 * UI]
        names = [phase for phase in PHASES if phase[2] == group]
        delays_k = []
        for phase in names:
            rises = eye.crossings(time, waves[phase], half, True)
            rises = rises[rises > settle]
            delays_k.append(float(eye.wrap(eye.phase(rises, UI) - eye.phase(inputs, UI) - data,
                                           UI)) + data)
        clocks[group] = float(np.mean(delays_k))
        phases[group] = [value - clocks[group] for value in delays_k]
        edges, decided = [], []
        for phase in names:
            rises = eye.crossings(time, waves[phase], half, True)
            rises = rises[(rises > settle) & (rises + READ_AFTER < time[-1])]
            sampler = PHASES.index(phase)
            edges.append(rises)
            decided.append(np.interp(rises + READ_AFTER, time, waves[f"s{sampler}"]) > half)
        decisions[group], span = decision_offset(np.concatenate(edges), np.concatenate(decided),
                                                 time, difference, closed=closed)
        spans.append(span)
    duty = {group: dqpath.duty_error(time, waves[f"xpg.ck_{group}"] - waves[f"xpg.ckb_{group}"],
                                     0.0, settle) for group in ("d", "e")}
    return {
        **table,
        "phgen_clock": clocks["d"], "phgen_clock_e": clocks["e"], "phgen_data": data,
        "phase_d": phases["d"], "phase_e": phases["e"],
        "divider_duty_d": duty["d"], "divider_duty_e": duty["e"],
        "decision_d": decisions["d"], "decision_e": decisions["e"],
        "aperture": float(max(spans)),
        "cpu": cpu,
    }


# DESER

# deser's window for the edge clocks and its rclk-to-output delays are typed in from the
# project's own runs of benches/blocks/deser.sp outside this bench (datasheet, section Samplers
# and deserialiser): the window bisected at tt only, the output delays at every corner. A run of
# that deck costs more than this bench's whole CPU line, so these figures are marked provisional.
# Bisected ends at the other corners, for comparison with the tt window taken here:
# ss_cold -50.6 to 741.25 ps and ss_hot -80 to 729.5 ps, which hold this window. ff_hot is not
# bisected.
DESER_WINDOW = (-50e-12, 675e-12)
DESER_OUTPUT = {"tt": (372e-12, 412e-12), "ss_cold": (495e-12, 551e-12),
                "ss_hot": (482e-12, 541e-12), "ff_hot": (301e-12, 333e-12)}


def deser_window(setting):
    if setting.corner not in DESER_OUTPUT:
        raise spice.SimulationError(f"no deser figures for corner {setting.corner}")
    low, high = DESER_WINDOW
    first, last = DESER_OUTPUT[setting.corner]
    return {"deser_low": low, "deser_high": high, "deser_out_min": first,
            "deser_out_max": last,
            "provisional": ["deser_low", "deser_high", "deser_out_min", "deser_out_max",
                            "drift.decision_d", "drift.decision_e"]}


# PHASE GENERATOR DRIFT

PG_EDGE = 4                 # the strobe and data edges measured, after the reset


def phgen_runs(setting, points):
    return environments(setting, points)


def phgen_deck(setting, points):
    """Phase generator and samplers with a bench strobe on ckd and cke and data toggling on
    dqin a quarter period after it, at the corner and each drift point in one session."""
    deck = [setting.preamble("phase generator clock and data copy at the drift points")]
    deck.append("* SUPPLIES, SOURCES AT THE SUPPLY OF THE MOMENT\nVip vdd_ip 0 {vdd}\n")
    deck.append(f"Vst st 0 PULSE(1 0 {1e-9 - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                f"{UI - EDGE:.4e} {2 * UI:.4e})\n"
                f"Vdt dt 0 PULSE(1 0 {1e-9 + UI / 4 - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                f"{UI - EDGE:.4e} {2 * UI:.4e})\n"
                f"Vrs rs 0 PWL(0 1 0.5n 1 {0.5e-9 + EDGE:.4e} 0)\n"
                "Bst st_src 0 V = v(vdd_ip) * v(st)\nBdt dt_src 0 V = v(vdd_ip) * v(dt)\n"
                "Brs pg_rst_src 0 V = v(vdd_ip) * v(rs)\nRrs pg_rst_src pg_rst 100\n")
    for node, stimulus in (("ckd", "st_src"), ("cke", "st_src"), ("dqin", "dt_src")):
        deck.append(f"R{node} {stimulus} {node}_g 100\n"
                    f"XMdrv_{node}n {node} {node}_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                    "ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                    f"XMdrv_{node}p {node} {node}_g vdd_ip vdd_ip sky130_fd_pr__pfet_01v8 "
                    "w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98\n"
                    + route(node, "route_sdl_pg"))
    deck.append(phase_generator_and_samplers(setting, "dqin"))
    deck.append(".save v(ckd) v(dqin) v(dq) v(dqb) " + " ".join(f"v({phase})" for phase in PHASES)
                + "\n.control\nset noaskquit\n" + NO_BYPASS)
    stop = 1e-9 + (PG_EDGE + 2) * 2 * UI + SDL_TAIL
    for label, temp, vdd in phgen_runs(setting, points):
        if temp is not None:
            deck.append(f"option temp={temp:g}\n")
        deck.append(f"alter vip dc={vdd:g}\ntran 10p {stop:.4e} 0 {STEP_CEILING:.3e}\n")
        half = vdd / 2
        for sense in ("rise", "fall"):
            deck.append(f"meas tran ck_{sense} when v(ckd)={half:g} {sense}={PG_EDGE}\n"
                        f"meas tran dt_{sense} when v(dqin)={half:g} {sense}={PG_EDGE}\n"
                        f"meas tran dq_{sense} when v(dq)=v(dqb) {sense}=1 td=dt_{sense}\n"
                        f"let data_{sense} = dq_{sense} - dt_{sense}\n"
                        f"echo fig {label}_data_{sense} $&data_{sense}\n")
        for index, phase in enumerate(PHASES[:4]):
            deck.append(f"meas tran p{index} when v({phase})={half:g} rise=1 td=ck_rise\n"
                        f"let clock{index} = p{index} - ck_rise\n"
                        f"echo fig {label}_clock{index} $&clock{index}\n")
        deck.append("destroy all\n")
    deck.append("rusage all\n.endc\n.end\n")
    return "".join(deck)


def measure_phgen_drift(setting, points):
    """Phase generator clock and data copy delays at each drift point less the corner's."""
    runs = phgen_runs(setting, points)
    names = [f"{label}_{kind}" for label, _, _ in runs
             for kind in ("data_rise", "data_fall", "clock0", "clock1", "clock2", "clock3")]
    cpu = run(phgen_deck(setting, points), setting, "model_phgen")
    found = printed((setting.folder / "model_phgen.log").read_text(), names)

    def delays(label):
        data = [found[f"{label}_data_rise"], found[f"{label}_data_fall"]]
        return np.array([found[f"{label}_clock{index}"] for index in range(4)]), np.array(data)

    # each reading is the first crossing after its input edge, so it is known modulo one UI;
    # the drift moves none of them by half a UI
    corner_clock, corner_data = delays("c")
    shifts = []
    for label, _, _ in runs[1:]:
        clock, data = delays(label)
        shifts.append({"phgen_clock": float(np.mean(eye.wrap(clock - corner_clock, UI))),
                       "phgen_data": float(np.mean(eye.wrap(data - corner_data, UI)))})
    return {"shifts": shifts, "cpu": cpu}
