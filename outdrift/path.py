import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from outdrift import corners, eye, prbs, spice, spicedata
from outdrift.spice import SimulationError, check_mode, write_spiceinit
from outdrift.lanedeck import DQ_FINE

ROOT = corners.ROOT
DECK = ROOT / "benches" / "blocks" / "dqpath.sp"
TABLE = "dqpath.txt"
SDL_INCLUDE = "dqpath_sdl.spice"
DQ_CODE = DQ_FINE               # fixed fine code of the DQ line, tap 0, as in the lane
FINE_UNITS = 255

# PATTERN OF THE DECK
UI = 500e-12
PREFIX = (0, 1, 1, 1, 0, 0, 0, 0)  # slow settling pulse, then idle zeros
DATA_BITS = 144
TAIL = (0,) * 6
FIRST_DATA = len(PREFIX)
STROBE_START = 2e-9             # first DQS rising edge at the source
STROBE_SETTLE = 10e-9           # strobe edges before this are left out
MAX_LATENCY_UI = 20             # pad to samplers, far above any corner

# (label, node, reference node or None for half VDD, or a differential pair)
DQ_POINTS = (
    ("pad", "dq_pad_rx", "vref"),
    ("rx", "dq_rxp", None),
    ("sdl", "dq_dly", None),
    ("samplers", "dq", "dqb"),
)
STROBE_POINTS = (
    ("dqs_pad", "dqs_pad_rx", "vref"),
    ("dqs_rx", "dqs_rxp", None),
    ("ckd", "ckd", None),
    ("cke", "cke", None),
    ("div_d", "xpg.ck_d", "xpg.ckb_d"),
    ("div_e", "xpg.ck_e", "xpg.ckb_e"),
)
PHASES = ("ckd0", "ckd1", "ckd2", "ckd3")


def stream():
    """Bits at the DQ source, bit k from k * UI."""
    return np.concatenate((PREFIX, prbs.prbs7(DATA_BITS), TAIL)).astype(int)


# EDGES

def transitions(bits, first):
    """Indices k >= first where bit k differs from bit k - 1, and +1 or -1 for the new level."""
    bits = np.asarray(bits)
    index = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    index = index[index >= first]
    return index, np.where(bits[index] == 1, 1.0, -1.0)


def align(times, directions, bits, ui, start, first, stop):
    """Delay of every source transition from bit `first` on to its own crossing at a point.

    Bit k leaves the source at start + k * ui. Each crossing is given the bit boundary nearest to it
    after removing the common phase; the whole number of bits of latency is the one under which the
    most transitions find a crossing of their own direction. Every transition whose crossing must
    fall before `stop` has to find exactly one, and no crossing may lie between them: a missing or
    extra crossing means a closed eye or a glitch, and is an error.
    Returns (delays, directions, latency in bits).
    """
    times = np.asarray(times, dtype=float)
    directions = np.asarray(directions, dtype=float)
    index, wanted = transitions(bits, first)
    if len(index) < 4:
        raise ValueError("too few transitions in the bits")
    after = times > start + first * ui - ui / 2
    times, directions = times[after], directions[after]
    if len(times) < 4:
        raise ValueError("too few crossings at this point")
    angles = np.exp(2j * np.pi * (times - start) / ui)
    phase = (np.angle(angles.mean()) / (2 * np.pi) * ui) % ui
    slots = np.round((times - start - phase) / ui).astype(int)
    best = None
    for latency in range(MAX_LATENCY_UI + 1):
        found = {slot - latency: sign for slot, sign in zip(slots, directions)}
        count = sum(1 for k, sign in zip(index, wanted) if found.get(k) == sign)
        if best is None or count > best[0]:
            best = (count, latency)
    latency = best[1]
    reach = phase + latency * ui
    covered = start + index * ui + reach + ui / 2 < stop
    index, wanted = index[covered], wanted[covered]
    if len(index) < 4:
        raise ValueError("too few transitions reach this point before the end of the run")
    last_slot = index[-1] + latency
    inside = (slots >= index[0] + latency) & (slots <= last_slot)
    slots_in, times_in, signs_in = slots[inside], times[inside], directions[inside]
    if len(slots_in) != len(index):
        raise ValueError(f"{len(slots_in)} crossings for {len(index)} transitions "
                         "(glitch or closed eye)")
    if np.any(slots_in - latency != index) or np.any(signs_in != wanted):
        raise ValueError("a crossing does not match its transition (closed eye)")
    delays = times_in - (start + index * ui)
    return delays, wanted, latency


def pulse_width_distortion(delays, directions):
    """Mean rising delay minus mean falling delay; positive shortens the ones."""
    delays = np.asarray(delays, dtype=float)
    directions = np.asarray(directions)
    rising, falling = delays[directions > 0], delays[directions < 0]
    if len(rising) < 2 or len(falling) < 2:
        raise ValueError("need at least two rising and two falling edges")
    return float(rising.mean() - falling.mean())


def spread(delays):
    delays = np.asarray(delays, dtype=float)
    if len(delays) < 2:
        raise ValueError("need at least two edges for a spread")
    return float(delays.max() - delays.min())


def eye_width(time, volts, bits, ui, start, delay, threshold, first, last):
    """Width of the eye over bits first..last - 1, each expected from start + k * ui + delay."""
    bits = np.asarray(bits)[first:last]
    origin = start + first * ui + delay
    grid, _, margin = eye.scan(time, volts, bits, ui, origin - 0.25 * ui, origin + 1.25 * ui,
                               threshold, points=600)
    return eye.width(grid, margin)


# STROBE

def duty_error(time, volts, threshold, after):
    """Half the difference of the mean high and mean low times after `after`; positive: high longer."""
    times, directions = eye.edges(time, volts, threshold)
    keep = times > after
    times, directions = times[keep], directions[keep]
    if len(times) < 9:
        raise ValueError("too few strobe edges for a duty cycle")
    if np.any(directions[1:] == directions[:-1]):
        raise ValueError("the strobe has a glitch: two edges of one direction in a row")
    widths = np.diff(times)
    high = widths[directions[:-1] > 0]
    low = widths[directions[:-1] < 0]
    return float((high.mean() - low.mean()) / 2)


def quadrature_error(time, waves, threshold, after, ui=UI):
    """Largest departure from one UI of the spacing of successive phase rises, in phase order."""
    rises = []
    for name in PHASES:
        edge = eye.crossings(time, waves[name], threshold, True)
        rises.append(edge[edge > after])
    count = min(len(edge) for edge in rises) - 1
    if count < 2:
        raise ValueError("too few phase rises for a quadrature error")
    order = np.sort(np.concatenate([edge[:count] for edge in rises]))
    return float(np.max(np.abs(np.diff(order) - ui)))


# MEASUREMENT

def point_wave(waves, node, reference, vdd):
    if reference is None:
        return waves[node], vdd / 2
    return waves[node] - waves[reference], 0.0


def measure(table, vdd):
    names = set()
    for _, node, reference in DQ_POINTS + STROBE_POINTS:
        names.update([node] + ([reference] if reference else []))
    waves = spicedata.read(table, sorted(names | set(PHASES)))
    time = waves["scale"]
    bits = stream()
    stop = time[-1]
    figures = {}
    previous = None
    for label, node, reference in DQ_POINTS:
        volts, threshold = point_wave(waves, node, reference, vdd)
        times, directions = eye.edges(time, volts, threshold)
        delays, signs, _ = align(times, directions, bits, UI, 0.0, FIRST_DATA, stop)
        pwd = pulse_width_distortion(delays, signs)
        last = min(len(bits), FIRST_DATA + DATA_BITS + 1)
        while 0.0 + last * UI + delays.mean() + 1.3 * UI > stop:
            last -= 1
        width = eye_width(time, volts, bits, UI, 0.0, delays.mean(), threshold, FIRST_DATA - 2,
                          last)
        figures[f"{label}_eye_ui"] = width / UI
        figures[f"{label}_spread_ps"] = spread(delays) * 1e12
        figures[f"{label}_pwd_ps"] = pwd * 1e12
        figures[f"{label}_rise_spread_ps"] = spread(delays[signs > 0]) * 1e12
        figures[f"{label}_fall_spread_ps"] = spread(delays[signs < 0]) * 1e12
        figures[f"{label}_delay_ps"] = delays.mean() * 1e12
        if previous is not None:
            figures[f"{label}_added_pwd_ps"] = (pwd - previous) * 1e12
        previous = pwd
        figures[f"{label}_bits"] = last - (FIRST_DATA - 2)
        figures[f"{label}_edges"] = len(delays)
    for label, node, reference in STROBE_POINTS:
        volts, threshold = point_wave(waves, node, reference, vdd)
        figures[f"{label}_duty_ps"] = duty_error(time, volts, threshold, STROBE_SETTLE) * 1e12
    figures["quad_path_ps"] = quadrature_error(time, waves, vdd / 2, STROBE_SETTLE) * 1e12
    return figures


# DELAY LINE INSTANCES

# Ports the deck needs on each line; an older strobe line without its section enables would run
# its sections unasked.
SDL_REQUIRED = ("in", "outd", "oute", "mpd_r", "mpd_f", "en_d", "en_e", "en_m", "vdd", "vss")
SDL_DQ_REQUIRED = ("in", "out", "en", "vdd", "vss")


def sdl_port(port):
    """Node of one port of the strobe line, all three sections running."""
    fixed = {"in": "dqs_rxp", "vdd": "vdd", "vss": "0", "outd": "ckd", "oute": "cke",
             "mpd_r": "dqs_mpd_r", "mpd_f": "dqs_mpd_f"}
    if port in fixed:
        return fixed[port]
    if port in ("en_d", "en_e", "en_m"):
        return "code_hi"
    if re.fullmatch(r"sel[de][0-2]", port):
        return "code_lo"
    for prefix in ("fd", "fe", "fm"):
        if port.startswith(prefix) and port[2:].isdigit():
            unit = int(port[2:])
            if not 1 <= unit <= FINE_UNITS:
                raise SimulationError(f"sdl port {port} is outside the fine section")
            return "code_lo" if prefix == "fm" else f"s{prefix}{unit}"
    raise SimulationError(f"sdl port {port} has no connection in the dqpath deck")


def sdl_dq_port(port):
    """Node of one port of the DQ line: tap 0, its section at DQ_CODE."""
    fixed = {"in": "dq_rxp", "out": "dq_dly", "en": "code_hi", "vdd": "vdd", "vss": "0"}
    if port in fixed:
        return fixed[port]
    if re.fullmatch(r"sel[0-2]", port):
        return "code_lo"
    if port.startswith("f") and port[1:].isdigit():
        unit = int(port[1:])
        if not 1 <= unit <= FINE_UNITS:
            raise SimulationError(f"sdl_dq port {port} is outside the fine section")
        return "code_hi" if unit <= DQ_CODE else "code_lo"
    raise SimulationError(f"sdl_dq port {port} has no connection in the dqpath deck")


def sdl_instances(netlist):
    """The DQ line and the strobe line of the deck, every port connected by name."""
    text = []
    for label, cell, required, connect in (("sdl_dq", "sdl_dq", SDL_DQ_REQUIRED, sdl_dq_port),
                                           ("sdl_dqs", "sdl", SDL_REQUIRED, sdl_port)):
        ports = spice.ports(netlist, cell)
        missing = [port for port in required if port not in ports]
        if missing:
            raise SimulationError(f"the {cell} has no port {', '.join(missing)}")
        text.append(spice.instance(label, cell, netlist, {port: connect(port) for port in ports}))
    for flop in ("mpd_r", "mpd_f"):
        text.append(f"Cw_dqs_{flop} dqs_{flop} 0 {{route_logic}}")
    return "\n".join(text) + "\n"


# RUN

def run(corner, cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner))
    write_spiceinit(folder)
    cell_files = sorted(Path(cells).glob("*.spice"))
    if not cell_files:
        raise SimulationError(f"no cells in {cells}")
    netlist = "".join(path.read_text() for path in cell_files)
    (folder / "cells.spice").write_text(netlist)
    (folder / SDL_INCLUDE).write_text(sdl_instances(netlist))
    title, _, body = DECK.read_text().partition("\n")
    (folder / DECK.name).write_text(f"{title}\n.include header.spice\n.include cells.spice\n"
                                    + body.replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or not (folder / TABLE).exists():
        raise SimulationError(f"ngspice failed, see {folder / 'run.log'}")
    check_mode(log, str(folder / "run.log"))


def main():
    parser = argparse.ArgumentParser(description="DQ path eye and strobe duty from the dqpath deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of cell netlists")
    parser.add_argument("--folder", help="run folder, default build/path/CORNER")
    parser.add_argument("--reuse", action="store_true", help="measure the folder's last run")
    args = parser.parse_args()
    folder = Path(args.folder) if args.folder else ROOT / "build" / "path" / args.corner
    vdd = corners.load()[args.corner]["vdd"]
    try:
        if not args.reuse:
            run(args.corner, args.cells, folder)
        figures = measure(folder / TABLE, vdd)
    except (SimulationError, ValueError, OSError) as error:
        print(f"dqpath failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
