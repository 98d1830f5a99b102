"""Logic bench: the slice logic's cases in Icarus under cocotb, closed around the model."""

import argparse
import json
import os
import resource
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from outdrift import corners, train

JOBS = 3
FIGURES = corners.ROOT / "tests" / "cases"

# CASES
# Each group runs as one simulation, its cases sharing the trained slice that the first one
# leaves (benches/logic/cases.py); cocotb runs them in the order the module defines them, which
# these lists follow. The groups run as parallel processes.
GROUPS = [
    ["train_worst_tt", "idle_first_burst", "transitionless_hold", "one_word_bursts",
     "announced_gap", "rclk_phase_sweep", "prbs_error_count", "lost_pulse", "override_ramp",
     "code_step_one_line", "supply_step", "temperature_ramp", "master_span_tt", "pg_rst_gaps",
     "override_in_idle",
     "retrain_idle_tt", "master_code_drift", "reset_in_gap"],
    ["train_worst_ff_hot", "master_room_ff_hot", "master_limit", "drift_beyond_range",
     "train_worst_ss_cold", "master_span_ss_cold", "supply_step_ss_cold",
     "steady_spread_ss_cold", "short_bursts_ramp_ss_cold", "retrain_idle_ss_cold"],
    ["cal_fail_unreachable", "cal_fail_closed_eye", "cal_fail_no_transitions",
     "one_word_bursts_extremes"],
    ["train_wide_zone_ff_hot", "train_overlap_zone_ff_hot", "train_wide_zone_ss_cold",
     "train_short_bursts_ss_cold"],
]
CORNERS = ("tt", "ff_hot", "ss_cold")


class CaseError(RuntimeError):
    """A case's result cannot be read: the bench did not run it."""


# RESULTS

def outcome(name, result):
    """Pass or miss of one case from the result its test wrote; a missing or garbled result
    means the case did not run."""
    if result is None:
        raise CaseError(f"case {name} wrote no result")
    if not isinstance(result, dict) or not isinstance(result.get("passed"), bool):
        raise CaseError(f"case {name} wrote a garbled result")
    return result["passed"]


def budget_misses(name, result):
    """Budget lines that a passing or failing case missed, as it wrote them: a list of texts.
    They are printed and listed, and count apart from the case's own pass or miss."""
    found = result.get("budget_misses", [])
    if not isinstance(found, list) or not all(isinstance(text, str) and text for text in found):
        raise CaseError(f"case {name} wrote garbled budget misses")
    return [f"{name}: {text}" for text in found]


def read_result(path):
    path = Path(path)
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CaseError(f"{path.name} is not JSON: {error}") from None


def summary(outcomes, reset_unknown, budget=()):
    """The bench's printed figures from {case: passed} and the budget lines missed."""
    if not outcomes:
        raise CaseError("no case ran")
    misses = [name for name, passed in outcomes.items() if not passed]
    lines = [f"failures = {len(misses)}", f"cases = {len(outcomes)}",
             f"reset_unknown_outputs = {int(reset_unknown)}",
             f"budget_misses = {len(budget)}"]
    lines += [f"miss = {name}" for name in misses]
    lines += [f"budget_miss = {text}" for text in budget]
    return lines


# RUNS

def worst_skew(path):
    """DQ-to-DQS skew that leaves the eye hardest to reach, on a corner's figures."""
    from model.figures import load
    return training_skew(load(path))[0]


def training_skew(figures, room=14, resolution=1e-12):
    """The start phase with the least margin for the sweep (K14): the eye's centre where the
    best tap's data code lies nearest an end of its legal window, codes room to 255 - N - room.
    Returns (skew, margin in seconds); a negative margin means that no tap can centre it."""
    import numpy as np
    from model.link import Link
    from outdrift.lanedeck import FINE_UNITS, UI, Codes
    link = Link(figures, seed=1)
    link.jitter = False
    per_ui = link.per_ui()
    bits = np.resize(np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0], np.int8), 96)
    _, crossings = link.dq_crossings(bits)
    moments = link.clocks(Codes(0, 0, 0, 0, 0), len(bits), 0.0)["d"]
    index = np.nonzero(~np.isnan(crossings))[0]
    index = index[index > 24]
    # sampling phase after the crossings at tap 0, code 0, without skew
    phase0 = float(np.median((moments[index] - crossings[index]) % UI))
    base = link.line(0, 0, 1) + link.line(0, 0, 0)
    windows = []
    top = int(FINE_UNITS - np.ceil(per_ui) - room)
    for tap in range(8):
        low = (link.line(tap, room, 1) + link.line(tap, room, 0) - base) / 2
        high = (link.line(tap, max(top, room), 1) + link.line(tap, max(top, room), 0) - base) / 2
        windows.append((low, high if top >= room else low - UI))
    best = worst_phase(windows, UI, resolution)
    # the centre needs delay D with phase0 + D - skew = UI / 2, modulo UI
    skew = (phase0 + best[0] - UI / 2) % UI
    return float(skew), best[1]


def worst_phase(windows, period, resolution):
    """The phase in 0..period whose best placement, at any whole number of periods into any of
    the windows (low, high), lies nearest a window's end: (phase, margin). A negative margin is
    how far the phase lies outside every window."""
    best = None
    for index in range(int(round(period / resolution))):
        target = index * resolution
        margin = -period
        for low, high in windows:
            for turn in range(int(max(high, 0) // period) + 2):
                delay = target + turn * period
                margin = max(margin, min(delay - low, high - delay))
        if best is None or margin < best[1]:
            best = (float(target), float(margin))
    return best


def figures_file(corner):
    path = FIGURES / f"figures_{corner}.json"
    if not path.exists():
        raise train.BenchError(f"missing block figures {path}")
    return path


def run_group(folder, cases, seed, worst):
    """One simulation of a group of cases; {case: (passed, detail)}."""
    group = Path(folder) / cases[0]
    results = group / "results"
    results.mkdir(parents=True, exist_ok=True)
    for name in cases:
        (results / f"{name}.json").unlink(missing_ok=True)
    job = {"figures": {corner: str(figures_file(corner)) for corner in CORNERS},
           "seed": seed, "results": str(results), "worst_skew": worst}
    train.run_test(group, "cases", list(cases), job, build=folder)
    outcomes = {}
    for name in cases:
        written = read_result(results / f"{name}.json")
        outcomes[name] = (outcome(name, written),
                          f"{written.get('cpu_s', '?')} CPU s, {written.get('detail', '')}",
                          budget_misses(name, written))
    return outcomes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="case names to run")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    started = clock.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or corners.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    groups = [[name for name in group if not args.only or name in args.only]
              for group in GROUPS]
    groups = [group for group in groups if group]
    try:
        if not groups:
            raise CaseError(f"no case named {args.only}")
        worst = {corner: worst_skew(figures_file(corner)) for corner in CORNERS}
        for corner, skew in worst.items():
            print(f"case start phase at {corner}: skew {skew * 1e12:.0f} ps", file=sys.stderr)
        train.runner(folder)
        outcomes, budget = {}, []
        with ProcessPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run_group, folder, group, args.seed, worst)
                       for group in groups]
            for future in futures:
                for name, (passed, detail, missed) in future.result().items():
                    outcomes[name] = passed
                    budget += missed
                    print(f"case {name}: {'pass' if passed else 'miss'}, {detail}",
                          file=sys.stderr)
        from outdrift import resettest
        reset_unknown = resettest.run(folder / "reset")
        lines = summary(outcomes, reset_unknown, budget)
    except (train.BenchError, CaseError, ImportError, OSError, RuntimeError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF,
                                                 resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
