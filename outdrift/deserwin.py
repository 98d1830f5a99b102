"""Window of edge strobe offsets over which deser hands out every byte right, at one corner.

The deser deck runs with its edge strobe `edge_offset` after the data strobe. A run passes when
every known sample of both bursts is right, every bit is delivered in order and the toggle bit
moves once on every rclk rise and nowhere else, all read from the deck's printed figures. From the
deck's own 250 ps, which must pass, the lower and the upper end are bisected against an offset
that fails, the two ends in parallel.
"""

import argparse
import math
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from outdrift import corners, run_block
from outdrift.spice import SPICEINIT, SimulationError, check_mode

ROOT = corners.ROOT
DECK = ROOT / "benches" / "blocks" / "deser.sp"
UI_PS = 500.0
START_PS = 250.0
LOW_FAIL_PS = -70.0      # edge clocks before the data clocks
HIGH_FAIL_PS = 570.0     # edge clocks past 1.1 UI after the data clocks
RESOLUTION_PS = 5.0
WIDEN_STEPS = 2          # outward moves when an outer guess still passes
PARAM = re.compile(r"^\.param edge_offset=250p$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# FIGURES OF A RUN
# name and the value a passing run prints, None where only consistency is checked
FLAGS = ("bits_ok", "tog_ok")
COUNTS = ("burst1_bits_sent", "burst1_bits_delivered", "burst2_bits_sent",
          "burst2_bits_delivered", "samples_checked", "samples_wrong", "rclk_rises",
          "rclk_rises_expected", "rtog_moves_on_rises", "rtog_moves_total", "idle_output_moves")
BITS_SENT = {"burst1_bits_sent": 32, "burst2_bits_sent": 8}


def figures(text):
    """The deck's `name = number` figures; a name printed twice or a value that is no number
    makes the run garbled."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise SimulationError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise SimulationError(f"figure {name} is no number: {value}") from error
        found[name] = number
    return found


def verdict(found, offset_ps):
    """True when every byte of both bursts is right, False when not; a SimulationError when the
    figures are missing, garbled or disagree with each other."""
    for name in FLAGS + COUNTS + ("edge_offset_ps",):
        if name not in found:
            raise SimulationError(f"figure {name} missing")
        if not math.isfinite(found[name]):
            raise SimulationError(f"figure {name} is not finite")
    for name in FLAGS:
        if found[name] not in (0.0, 1.0):
            raise SimulationError(f"{name} = {found[name]} is no flag")
    for name in COUNTS:
        if found[name] < 0 or abs(found[name] - round(found[name])) > 1e-3:
            raise SimulationError(f"{name} = {found[name]} is no count")
    if abs(found["edge_offset_ps"] - offset_ps) > 0.05:
        raise SimulationError(f"deck ran at {found['edge_offset_ps']} ps, not {offset_ps} ps")
    for name, sent in BITS_SENT.items():
        if found[name] != sent:
            raise SimulationError(f"{name} = {found[name]}, the stimulus sends {sent}")
    if found["samples_checked"] <= 0:
        raise SimulationError("no sample checked")
    bits = (found["burst1_bits_delivered"] == found["burst1_bits_sent"]
            and found["burst2_bits_delivered"] == found["burst2_bits_sent"]
            and found["samples_wrong"] == 0
            and found["rclk_rises"] == found["rclk_rises_expected"])
    toggle = (found["rtog_moves_on_rises"] == found["rclk_rises"]
              and found["rtog_moves_total"] == found["rclk_rises_expected"]
              and found["idle_output_moves"] == 0)
    if bits != (found["bits_ok"] == 1.0) or toggle != (found["tog_ok"] == 1.0):
        raise SimulationError("pass flags disagree with the counts")
    return bits and toggle


# ONE RUN

def deck_text(offset_ps):
    text = DECK.read_text()
    if len(PARAM.findall(text)) != 1:
        raise SimulationError(f"{DECK.name} has no single '.param edge_offset=250p' line")
    return PARAM.sub(f".param edge_offset={offset_ps:.10g}p", text)


def folder_for(corner, offset_ps):
    return ROOT / "build" / "deserwin" / corner / f"offset_{offset_ps:+09.3f}ps"


def run(offset_ps, corner, folder):
    """Run the deser deck at one offset in its own folder; its pass or fail, and the figures. A
    folder that already holds a finished run of the same deck, cells and corner is read again
    instead of run."""
    folder = Path(folder)
    title, _, body = deck_text(offset_ps).partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    inputs = {"header.spice": corners.header(corner), ".spiceinit": SPICEINIT,
              "cells.spice": run_block.cell_netlist(),
              DECK.name: f"{title}\n.include header.spice\n.include cells.spice\n{body}"}
    log = folder / "run.log"
    finished = log.exists() and all((folder / name).exists()
                                    and (folder / name).read_text() == text
                                    for name, text in inputs.items())
    if finished:
        output, code = log.read_text(), 0
        if (folder / "returncode").exists():
            code = int((folder / "returncode").read_text())
    else:
        folder.mkdir(parents=True, exist_ok=True)
        log.unlink(missing_ok=True)
        for name, text in inputs.items():
            (folder / name).write_text(text)
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                                text=True)
        output, code = result.stdout + result.stderr, result.returncode
        (folder / "returncode").write_text(f"{code}\n")
        log.write_text(output)
    if code != 0:
        raise SimulationError(f"ngspice failed, see {log}")
    check_mode(output, str(log))
    try:
        return verdict(figures(output), offset_ps), figures(output)
    except SimulationError as error:
        raise SimulationError(f"{error}, see {log}") from error


# BISECTION

def bisect(passes, good, bad, resolution):
    """Narrow a passing and a failing offset to `resolution`; returns (passing, failing)."""
    while abs(good - bad) > resolution:
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, bad


def find_end(passes, start, inner, outer, resolution=RESOLUTION_PS, widen=WIDEN_STEPS):
    """One end of the window, from a start that passes. inner and outer are guesses on the
    passing and the failing side; a guess that no run has confirmed is run at the end, an outer
    one that passes moves the bracket out by its width (at most `widen` times), an inner one
    that fails moves it in to the start. Returns (passing, failing)."""
    if (inner - start) * (outer - inner) < 0 or inner == outer:
        raise SimulationError(f"bracket {inner} to {outer} ps does not point away from {start} ps")
    width = outer - inner
    good, bad = inner, outer
    saw_pass, saw_fail = inner == start, False
    for _ in range(widen + 2):
        while abs(good - bad) > resolution:
            middle = (good + bad) / 2
            if passes(middle):
                good, saw_pass = middle, True
            else:
                bad, saw_fail = middle, True
        if not saw_fail:
            if passes(bad):
                good, bad = bad, bad + width
                saw_pass = True
                continue
            saw_fail = True
        if not saw_pass:
            if not passes(good):
                good, bad = start, good
            saw_pass = True
            continue
        return good, bad
    raise SimulationError(f"every offset out to {good} ps passes, no end found")


def window(passes, start=START_PS, low=None, high=None, resolution=RESOLUTION_PS, jobs=2):
    """Both ends of the passing window around start, the lower one in one thread and the upper
    one in another. low and high are (inner, outer) guesses, by default the start and a fixed
    bound. Returns (low_pass, low_fail, high_pass, high_fail). The first fault in either thread
    stops the other at its next run."""
    low = low or (start, LOW_FAIL_PS)
    high = high or (start, HIGH_FAIL_PS)
    stop = threading.Event()
    start_done = threading.Event()
    start_ok = threading.Event()

    def guarded(offset_ps):
        if stop.is_set():
            raise SimulationError("stopped")
        try:
            return passes(offset_ps)
        except Exception:
            stop.set()
            raise

    def lower():
        try:
            if guarded(start):
                start_ok.set()
        finally:
            start_done.set()
        if not start_ok.is_set():
            stop.set()
            raise SimulationError(f"the start point {start} ps fails, no window around it")
        return find_end(guarded, start, *low, resolution)

    def upper():
        end = find_end(guarded, start, *high, resolution)
        start_done.wait()
        if not start_ok.is_set():
            raise SimulationError("stopped")
        return end

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        ends = [pool.submit(lower), pool.submit(upper)]
        errors = [end.exception() for end in ends]
    for error in errors:
        if error is not None and str(error) != "stopped":
            raise error
    if any(errors):
        raise next(error for error in errors if error is not None)
    (low_pass, low_fail), (high_pass, high_fail) = (end.result() for end in ends)
    return low_pass, low_fail, high_pass, high_fail


# DRIVER

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, at most 2")
    parser.add_argument("--low", type=float, nargs=2, metavar=("PASS_PS", "FAIL_PS"),
                        help="guesses around the lower end, checked by the runs")
    parser.add_argument("--high", type=float, nargs=2, metavar=("PASS_PS", "FAIL_PS"),
                        help="guesses around the upper end, checked by the runs")
    args = parser.parse_args(argv)
    results = {}
    lock = threading.Lock()

    def passes(offset_ps):
        folder = folder_for(args.corner, offset_ps)
        ok, found = run(offset_ps, args.corner, folder)
        with lock:
            results[offset_ps] = found
            print(f"run {folder.name}: {'pass' if ok else 'fail'}"
                  f" (edge_clock_offset_ps {found.get('edge_clock_offset_ps', float('nan')):.1f})",
                  flush=True)
        return ok

    try:
        low_pass, low_fail, high_pass, high_fail = window(passes, low=args.low, high=args.high,
                                                             jobs=args.jobs)
    except SimulationError as error:
        print(f"deserwin: {error}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    print(f"runs = {len(results)}")
    print(f"window_low_ps = {low_pass:.2f}")
    print(f"window_low_fail_ps = {low_fail:.2f}")
    print(f"window_high_ps = {high_pass:.2f}")
    print(f"window_high_fail_ps = {high_fail:.2f}")
    print(f"window_low_ui = {low_pass / UI_PS:.4f}")
    print(f"window_high_ui = {high_pass / UI_PS:.4f}")
    for name, offset in (("low", low_pass), ("high", high_pass)):
        clock = results.get(offset, {}).get("edge_clock_offset_ps")
        if clock is not None:
            print(f"window_{name}_clock_offset_ps = {clock:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
