"""Training through the slice logic in Icarus under cocotb, on the bit-by-bit model."""

import json
import os
import sys
from pathlib import Path

from outdrift import corners

BENCH = corners.ROOT / "benches" / "logic"
RTL = corners.ROOT / "rtl"
TOP = "logic_tb"
RESULT_KEYS = ("sel_d", "fine_d", "sel_e", "fine_e", "fine_m", "bit_offset", "words", "status")
CAL_FAIL = 1 << 2
TRAINED = 1 << 0


class TrainingError(RuntimeError):
    pass


class CalibrationFailure(TrainingError):
    """The logic's own verdict: training ended in cal_fail, or not trained."""


class BenchError(RuntimeError):
    """The logic bench itself could not build or run."""


# BUILD AND RUN

def sources():
    rtl = sorted(RTL.glob("*.sv"))
    top = BENCH / "logic_tb.sv"
    if not rtl or not any(path.name == "dqslice_logic.sv" for path in rtl):
        raise BenchError(f"no rtl/dqslice_logic.sv under {RTL}")
    if not top.exists():
        raise BenchError(f"missing bench top {top}")
    return rtl + [top]


def runner(folder):
    """Icarus build of the slice logic and the bench top in folder/sim."""
    from cocotb_tools.runner import get_runner
    for path in (str(BENCH), str(corners.ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    simulator = get_runner("icarus")
    build = Path(folder) / "sim"
    try:
        simulator.build(sources=sources(), includes=[RTL], hdl_toplevel=TOP, build_dir=build,
                        timescale=("1ps", "1ps"), log_file=build.parent / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus build failed: {error}") from None
    return simulator


def run_test(folder, module, testcase, job, build=None):
    """One cocotb test with its job file; returns the result it wrote, or None after a crash.
    build is a folder built before by runner(), else folder is built."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build = Path(build) if build else folder
    # a build that is up to date is skipped, so runner() only sets the runner up
    simulator = runner(build)
    label = testcase if isinstance(testcase, str) else "group"
    job = dict(job, result=str(folder / f"{label}.json"))
    Path(job["result"]).unlink(missing_ok=True)
    job_file = folder / f"{label}.job.json"
    job_file.write_text(json.dumps(job))
    try:
        simulator.test(test_module=module, hdl_toplevel=TOP, testcase=testcase,
                       build_dir=build / "sim", test_dir=folder,
                       results_xml=str(folder / f"{label}.xml"),
                       extra_env={"LOGIC_JOB": str(job_file), "PYTHONHASHSEED": "0",
                                  # assertion rewriting of every imported module costs seconds
                                  "COCOTB_REWRITE_ASSERTION_FILES": "no-file"},
                       log_file=folder / f"{label}.log")
    except SystemExit:
        pass
    result = Path(job["result"])
    if not result.exists():
        return None
    return json.loads(result.read_text())


# TRAINING ENTRY

def check_result(result):
    if result is None:
        raise TrainingError("the training run broke before it wrote a result")
    if result.get("error"):
        raise TrainingError(f"the training run broke: {result['error']}")
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        raise TrainingError(f"the training result lacks {', '.join(missing)}")
    if result["status"] & CAL_FAIL:
        raise CalibrationFailure(f"cal_fail after {result['words']} words")
    if not result["status"] & TRAINED:
        raise CalibrationFailure(f"not trained after {result['words']} words")
    return result


def train(figures, folder, seed=1, skew=0.0, environment=None):
    """From reset through the RTL's sweep, master lock and alignment on model.link.Link."""
    from model.figures import save
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / "figures.json"
    save(figures, figures_file)
    job = {"figures": str(figures_file), "seed": int(seed), "skew": float(skew),
           "environment": list(environment) if environment is not None else None}
    try:
        result = run_test(folder, "training", "train", job)
    except BenchError as error:
        raise TrainingError(str(error)) from None
    return check_result(result)


def main():
    import argparse
    from model.figures import load
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="block figures JSON")
    parser.add_argument("--folder", default=str(corners.ROOT / "build" / "train"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--skew", type=float, default=0.0)
    args = parser.parse_args()
    try:
        result = train(load(args.figures), args.folder, args.seed, args.skew)
    except TrainingError as error:
        print(f"training failed: {error}", file=sys.stderr)
        return 1
    for key in RESULT_KEYS:
        print(f"{key} = {result[key]}")
    return 0


if __name__ == "__main__":
    os.environ.setdefault("PYTHONHASHSEED", "0")
    sys.exit(main())
