"""Every fine code at every coarse tap of the strobe line, one run a tap (benches/sdl_sweep_tap.sp).

Outside CI (make sweep-taps). Each run holds both selectors on one tap and steps every fine code
of the data and edge sections, one code a strobe period, as benches/sdl_sweep.sp does at tap 0.
Output edge k of a section is paired with input edge k of the same sense, and code c's delays
are those of the (c + warm)-th pulse. A corner's figures take the worst over its eight taps: the
largest and smallest fine step, the coarse gaps (tap k+1 at code 0 less tap k at code 255, both
edges, both sections), the coarse steps at code 0 and the range over every tap and code.

    python3 -m outdrift.sweeptap run --corner tt --tap 3 [--netlist build/extracted/sdl.spice]
    python3 -m outdrift.sweeptap report --corner tt
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from outdrift import corners, run_block, sweep
from outdrift.spice import SimulationError, check_mode, cpu_seconds, log_mb

ROOT = corners.ROOT
DECK = ROOT / "benches" / "sdl_sweep_tap.sp"
WAVES_FILE = "sdl_sweep_tap_waves.txt"
CODES = sweep.CODES
TAPS = sweep.TAPS
SECTIONS = sweep.SECTIONS
SELECTS = ("v(s0)", "v(s1)", "v(s2)")
PERIOD = sweep.PERIOD


class TapSweepError(ValueError):
    pass


def folder_of(corner, tap, base=None):
    return Path(base or ROOT / "build" / "long" / "sdl_sweep_tap") / corner / f"tap{tap}"


# ONE TAP

def read_tap(time, selects, vdd):
    """The tap that the three select columns hold (s0 the low bit); each must sit within a tenth
    of the supply of one rail through the whole run."""
    tap = 0
    for bit, (name, wave) in enumerate(zip(SELECTS, selects)):
        if np.all(wave > 0.9 * vdd):
            tap += 1 << bit
        elif not np.all(wave < 0.1 * vdd):
            raise TapSweepError(f"{name} is not held at one rail through the run")
    return tap


def tap_delays(folder):
    """The run's tap and each section's rise and fall delay at codes 0 to 255."""
    names = ["v(vdd)", "v(in)"] + list(SECTIONS.values()) + list(SELECTS)
    try:
        table = sweep.read_table(Path(folder) / WAVES_FILE, names)
    except sweep.SweepDataError as error:
        raise TapSweepError(str(error)) from None
    time = table["time"]
    vdd = table["v(vdd)"][0]
    if vdd <= 0:
        raise TapSweepError("the supply column is not positive")
    level = vdd / 2
    tap = read_tap(time, [table[name] for name in SELECTS], vdd)
    try:
        in_r, in_f = sweep.pulses(time, table["v(in)"], level, "v(in)")
        runs = len(sweep.groups(in_r)) - 1
        if runs != 1:
            raise TapSweepError(f"v(in) has {runs} runs of pulses, expected one sweep")
        warm = len(in_r) - CODES
        if warm < 1:
            raise TapSweepError(f"the sweep has {len(in_r)} pulses, fewer than {CODES + 1}")
        codes = np.arange(warm, warm + CODES)
        result = {"tap": tap}
        for section, column in SECTIONS.items():
            out_r, out_f = sweep.pulses(time, table[column], level, column)
            if len(out_r) != len(in_r):
                raise TapSweepError(f"{column} has {len(out_r)} pulses against {len(in_r)} at the "
                                    "input: an edge is missing or extra")
            rise, fall = out_r - in_r, out_f - in_f
            if np.any(rise <= 0) or np.any(fall <= 0):
                raise TapSweepError(f"{column}: an output edge before its input edge")
            result[section] = {"rise": rise[codes], "fall": fall[codes]}
    except sweep.SweepDataError as error:
        raise TapSweepError(str(error)) from None
    return result


def tap_figures(result):
    """One tap's figures in ps: each section's largest, smallest and first steps and span, and the
    tap's largest fine step with its section, edge and code (the step into that code)."""
    tap = result["tap"]
    out = {}
    worst = (-np.inf, None)
    smallest = np.inf
    for section in SECTIONS:
        data = result[section]
        rise, fall = data["rise"], data["fall"]
        for edge, delay in (("rise", rise), ("fall", fall)):
            steps = np.diff(delay)
            index = int(np.argmax(steps))
            if steps[index] > worst[0]:
                worst = (steps[index], (section, edge, index + 1))
            smallest = min(smallest, steps.min())
        out[f"tap{tap}_step_max_{section}_ps"] = max(np.diff(rise).max(), np.diff(fall).max()) * 1e12
        out[f"tap{tap}_step_min_{section}_ps"] = min(np.diff(rise).min(), np.diff(fall).min()) * 1e12
        out[f"tap{tap}_first_step_rise_{section}_ps"] = (rise[1] - rise[0]) * 1e12
        out[f"tap{tap}_first_step_fall_{section}_ps"] = (fall[1] - fall[0]) * 1e12
        out[f"tap{tap}_span_{section}_ps"] = (rise[-1] + fall[-1] - rise[0] - fall[0]) / 2 * 1e12
        if rise[1] - rise[0] <= 0:
            raise TapSweepError(f"tap {tap}: the {section} section's first rising step is "
                                f"{(rise[1] - rise[0]) * 1e12:.3f} ps: the line schedule misreads the code")
    out[f"tap{tap}_step_max_ps"] = worst[0] * 1e12
    out[f"tap{tap}_step_min_ps"] = smallest * 1e12
    out[f"tap{tap}_delay_code0_ps"] = (result["data"]["rise"][0] + result["data"]["fall"][0]) / 2 * 1e12
    out[f"tap{tap}_delay_code255_ps"] = (result["data"]["rise"][-1] + result["data"]["fall"][-1]) / 2 * 1e12
    section, edge, code = worst[1]
    out[f"tap{tap}_step_max_code"] = code
    out[f"tap{tap}_step_max_where"] = f"{section} {edge}"
    return out


# A CORNER

def corner_figures(results):
    """The corner's worst figures from a list of tap_delays() results, one for each of taps 0 to
    7 in any order; a missing or repeated tap fails."""
    by_tap = {}
    for result in results:
        if result["tap"] in by_tap:
            raise TapSweepError(f"tap {result['tap']} is given twice")
        by_tap[result["tap"]] = result
    missing = sorted(set(range(TAPS)) - set(by_tap))
    if missing:
        raise TapSweepError(f"taps {missing} are missing")
    out = {}
    per_tap = {tap: tap_figures(by_tap[tap]) for tap in range(TAPS)}
    fine_tap = max(range(TAPS), key=lambda tap: per_tap[tap][f"tap{tap}_step_max_ps"])
    out["fine_step_max_ps"] = per_tap[fine_tap][f"tap{fine_tap}_step_max_ps"]
    out["fine_step_max_tap"] = fine_tap
    out["fine_step_max_code"] = per_tap[fine_tap][f"tap{fine_tap}_step_max_code"]
    out["fine_step_min_ps"] = min(per_tap[tap][f"tap{tap}_step_min_ps"] for tap in range(TAPS))
    gaps, coarse, means, skews = [], [], [], []
    for section in SECTIONS:
        for edge in ("rise", "fall"):
            # positive is a delay that no code of either tap reaches
            gap = [by_tap[tap + 1][section][edge][0] - by_tap[tap][section][edge][-1]
                   for tap in range(TAPS - 1)]
            out[f"coarse_gap_max_{section}_{edge}_ps"] = max(gap) * 1e12
            gaps += gap
            coarse += [by_tap[tap + 1][section][edge][0] - by_tap[tap][section][edge][0]
                       for tap in range(TAPS - 1)]
        for tap in range(TAPS):
            rise, fall = by_tap[tap][section]["rise"], by_tap[tap][section]["fall"]
            means += list((rise + fall) / 2)
            skews += list(rise - fall)
    out["coarse_gap_max_ps"] = max(gaps) * 1e12
    out["coarse_step_max_ps"] = max(coarse) * 1e12
    out["coarse_step_min_ps"] = min(coarse) * 1e12
    out["step_max_ps"] = max(out["fine_step_max_ps"], out["coarse_gap_max_ps"])
    out["range_ps"] = (max(means) - min(means)) * 1e12
    out["rise_fall_max_ps"] = abs(max(skews, key=abs)) * 1e12
    for tap in range(TAPS):
        out.update(per_tap[tap])
    return out


# RUNS

def run(corner, tap, netlist=None, base=None):
    """One tap's deck at one corner into its own folder; returns the folder and the CPU seconds
    of the ngspice process (its own timers cover each analysis, expansion and parsing)."""
    if tap not in range(TAPS):
        raise TapSweepError(f"no tap {tap}")
    folder = folder_of(corner, tap, base)
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    text, count = re.subn(r"(?m)^\.param tap=\d+$", f".param tap={tap}", text)
    if count != 1:
        raise TapSweepError(f"{DECK} has no single line '.param tap=N'")
    copy = folder / f"sdl_sweep_tap{tap}.sp"
    copy.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, folder = run_block.run(copy, corner, folder, netlist=netlist)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", log, re.I):
        raise SimulationError(f"ngspice failed at {corner} tap {tap}, see {folder / 'run.log'}")
    check_mode(log, str(folder / "run.log"))
    child = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return folder, child


def tap_report(folder):
    """A finished tap run's figures with its schedule margin, CPU seconds and peak size."""
    result = tap_delays(folder)
    tap = result["tap"]
    try:
        schedule = sweep.schedule(folder)
    except sweep.SweepDataError as error:
        raise TapSweepError(str(error)) from None
    out = tap_figures(result)
    out[f"tap{tap}_schedule_margin_ps"] = schedule["schedule_margin_ps"]
    out[f"tap{tap}_cpu_s"] = cpu_seconds(Path(folder) / "run.log")
    out[f"tap{tap}_peak_mb"] = log_mb(Path(folder) / "run.log")
    return result, out


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("run", "report"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tap", type=int, help="the tap of a run")
    parser.add_argument("--netlist", help="Magic's extraction of the strobe line, in place of its "
                        "schematic (signoff extract signoff/sdl.toml sdl)")
    parser.add_argument("--base", help="folder of the runs (default build/long/sdl_sweep_tap)")
    args = parser.parse_args(argv)
    if args.corner not in corners.load():
        print(f"sweeptap: no corner {args.corner}", file=sys.stderr)
        return 1
    try:
        if args.action == "run":
            if args.tap is None:
                parser.error("run needs --tap")
            folder, child = run(args.corner, args.tap, args.netlist, args.base)
            _, figures = tap_report(folder)
            figures[f"tap{args.tap}_process_cpu_s"] = child
            show(figures)
        else:
            results, figures = [], {}
            for tap in range(TAPS):
                result, tap_out = tap_report(folder_of(args.corner, tap, args.base))
                results.append(result)
                figures.update(tap_out)
            figures = {**corner_figures(results), **figures}
            figures["cpu_s"] = sum(figures[f"tap{tap}_cpu_s"] for tap in range(TAPS))
            figures["peak_mb"] = max(figures[f"tap{tap}_peak_mb"] for tap in range(TAPS))
            show(figures)
    except (TapSweepError, SimulationError, OSError) as failure:
        print(f"sweeptap: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
