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
# name, cocotb test in benches/logic/cases.py, figures corner
CASES = [
    ("train_worst_tt", "train_worst", "tt"),
    ("train_worst_ff_hot", "train_worst", "ff_hot"),
    ("train_worst_ss_cold", "train_worst", "ss_cold"),
    ("cal_fail_no_transitions", "cal_fail_no_transitions", "tt"),
    ("cal_fail_closed_eye", "cal_fail_closed_eye", "tt"),
    ("cal_fail_unreachable", "cal_fail_unreachable", "tt"),
    ("temperature_ramp", "temperature_ramp", "tt"),
    ("supply_step", "supply_step", "tt"),
    ("idle_first_burst", "idle_first_burst", "tt"),
    ("transitionless_hold", "transitionless_hold", "tt"),
    ("one_word_bursts", "one_word_bursts", "tt"),
    ("announced_gap", "announced_gap", "tt"),
    ("drift_beyond_range", "drift_beyond_range", "ff_hot"),
    ("master_limit", "master_limit", "ff_hot"),
    ("override_ramp", "override_ramp", "tt"),
    ("master_code_drift", "master_code_drift", "tt"),
    ("rclk_phase_sweep", "rclk_phase_sweep", "tt"),
    ("code_step_one_line", "code_step_one_line", "tt"),
    ("prbs_error_count", "prbs_error_count", "tt"),
    ("lost_pulse", "lost_pulse", "tt"),
]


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


def read_result(path):
    path = Path(path)
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CaseError(f"{path.name} is not JSON: {error}") from None


def summary(outcomes, reset_unknown):
    """The bench's printed figures from {case: passed}."""
    if not outcomes:
        raise CaseError("no case ran")
    misses = [name for name, passed in outcomes.items() if not passed]
    lines = [f"failures = {len(misses)}", f"cases = {len(outcomes)}",
             f"reset_unknown_outputs = {int(reset_unknown)}"]
    lines += [f"miss = {name}" for name in misses]
    return lines


# RUNS

def figures_file(corner):
    path = FIGURES / f"figures_{corner}.json"
    if not path.exists():
        raise train.BenchError(f"missing block figures {path}")
    return path


def run_case(folder, build, name, test, corner, seed):
    job = {"case": name, "figures": str(figures_file(corner)), "corner": corner, "seed": seed,
           "folders": {c: str(figures_file(c)) for c in ("tt", "ff_hot", "ss_cold")
                       if (FIGURES / f"figures_{c}.json").exists()}}
    case_folder = Path(folder) / name
    written = train.run_test(case_folder, "cases", test, job, build=build)
    if written is None:
        raise CaseError(f"case {name} broke before it wrote a result "
                        f"(log {case_folder / (test + '.log')})")
    # the test names its result after the cocotb test; keep it under the case's own name
    (case_folder / f"{name}.result.json").write_text(json.dumps(written))
    return name, outcome(name, written), written.get("detail", "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="case names to run")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    started = clock.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or corners.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    cases = [case for case in CASES if not args.only or case[0] in args.only]
    try:
        if not cases:
            raise CaseError(f"no case named {args.only}")
        for _, _, corner in cases:
            figures_file(corner)
        train.runner(folder)
        outcomes = {}
        with ProcessPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run_case, folder, folder, name, test, corner, args.seed)
                       for name, test, corner in cases]
            for future in futures:
                name, passed, detail = future.result()
                outcomes[name] = passed
                print(f"case {name}: {'pass' if passed else 'miss'} {detail}", file=sys.stderr)
        from outdrift import resettest
        reset_unknown = resettest.run(folder / "reset")
        lines = summary(outcomes, reset_unknown)
    except (train.BenchError, CaseError, ImportError, OSError) as error:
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
