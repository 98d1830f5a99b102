"""DQ delay line against the strobe line's data section at equal tap and code (sdl_dq.sp)."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from outdrift import corners, eye, run_block, spice, spicedata

ROOT = corners.ROOT
DECK = ROOT / "benches" / "blocks" / "sdl_dq.sp"
TAPS = (0, 7)
CODES = (0, 128, 255)
PERIOD = 1e-9               # the deck's strobe period
SETTLE = 2                  # output edges of each direction left out at the start
POWER_WINDOW = (6e-9, 14e-9)
NAMES = ("in_dq", "in_dqs", "out", "outd", "vsdl#branch", "vdq#branch")


def table(folder, tap, code):
    return Path(folder) / f"sdl_dq_t{tap}_c{code}.txt"


# MEASUREMENT

def difference(time, waves, threshold):
    """Delay of the DQ line less that of the strobe line's data section, on rising and falling
    edges, each from its own input: the mean over the settled edges that both lines delivered.

    Output edge k belongs to input edge k of the same direction while no edge is lost; the two
    lines' edges of one rank must lie within a quarter period of each other, and an edge that
    only one line delivered must lie within a quarter period of the run's end."""
    time = np.asarray(time, dtype=float)
    end = time[-1]
    result = {}
    for rising, sense in ((True, "rise"), (False, "fall")):
        cross = {name: eye.crossings(time, waves[name], threshold, rising)
                 for name in ("in_dq", "in_dqs", "out", "outd")}
        if len(cross["in_dq"]) != len(cross["in_dqs"]):
            raise ValueError(f"the two inputs have different numbers of {sense} edges")
        count = min(len(cross["out"]), len(cross["outd"]))
        for name in ("out", "outd"):
            extra = cross[name][count:]
            if len(extra) > 1 or np.any(extra < end - PERIOD / 4):
                raise ValueError(f"{name} has {sense} edges that the other line lacks: "
                                 "a lost or added edge")
        if count > len(cross["in_dq"]):
            raise ValueError(f"more {sense} output edges than input edges")
        if count < SETTLE + 2:
            raise ValueError(f"only {count} {sense} output edges, too few to settle")
        out, outd = cross["out"][:count], cross["outd"][:count]
        if np.any(np.abs(out - outd) > PERIOD / 4):
            raise ValueError(f"a {sense} edge of the two lines is more than a quarter period "
                             "apart: a lost or swapped edge")
        dq = out - cross["in_dq"][:count]
        strobe = outd - cross["in_dqs"][:count]
        result[sense] = float(np.mean((dq - strobe)[SETTLE:]))
        result[f"dq_{sense}"] = float(np.mean(dq[SETTLE:]))
    return result


def power(time, current, volts, window=POWER_WINDOW):
    """Mean power drawn through a supply source (branch current into its + node) over a
    window of whole strobe periods."""
    time = np.asarray(time, dtype=float)
    start, stop = window
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, -volts * np.asarray(current, dtype=float))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def measure(folder, vdd):
    figures = {}
    worst = 0.0
    for tap in TAPS:
        for code in CODES:
            waves = spicedata.read(table(folder, tap, code), list(NAMES))
            found = difference(waves["scale"], waves, vdd / 2)
            for sense in ("rise", "fall"):
                figures[f"dq_minus_strobe_t{tap}_c{code}_{sense}_ps"] = found[sense] * 1e12
                figures[f"dq_delay_t{tap}_c{code}_{sense}_ps"] = found[f"dq_{sense}"] * 1e12
                if abs(found[sense]) > abs(worst):
                    worst = found[sense]
            if code == 128 and tap == 0:
                figures["dq_line_mw_t0_c128"] = power(waves["scale"], waves["vdq#branch"],
                                                      vdd) * 1e3
                figures["strobe_line_mw_t0_c128"] = power(waves["scale"], waves["vsdl#branch"],
                                                          vdd) * 1e3
    figures["dq_minus_strobe_worst_ps"] = worst * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reuse", action="store_true", help="measure the folder's last run")
    parser.add_argument("--netlist", help="Magic's extraction of the drawn lines, in place of their "
                        "schematics (one file holding sdl and sdl_dq)")
    args = parser.parse_args()
    table_corners = corners.load()
    if args.corner not in table_corners:
        print(f"sdl_dq failed: no corner {args.corner}", file=sys.stderr)
        return 1
    folder = ROOT / "build" / "blocks" / DECK.stem / args.corner
    try:
        if not args.reuse:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            result, folder = run_block.run(DECK, args.corner, folder, netlist=args.netlist)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            log = result.stdout + result.stderr
            if result.returncode != 0 or re.search(r"\berror\b", log, re.I):
                raise spice.SimulationError(f"ngspice failed, see {folder / 'run.log'}")
            # ngspice's own timers cover the last transient only, so the child's CPU time
            figures = {"cpu_s": (after.ru_utime + after.ru_stime)
                       - (before.ru_utime + before.ru_stime)}
        else:
            figures = {}
        figures.update(measure(folder, table_corners[args.corner]["vdd"]))
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"sdl_dq failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
