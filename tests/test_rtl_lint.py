import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "dqslice_logic"
WARNING = re.compile(r"\bwarning\b", re.I)
SLANG_SUMMARY = re.compile(r"^Build succeeded: 0 errors, (\d+) warnings?$")

# WAIVERS
# pattern matched against a warning line, and why the warning is no fault of the design
WAIVERS = (
    (r"^ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.$",
     "Yosys hands ABC combinational logic only, so the sequential sweep of ABC's default "
     "script has no latches to work on"),
)


def unexplained(log, waivers=WAIVERS):
    """Warning lines of a tool log that no waiver explains."""
    left = []
    for line in log.splitlines():
        line = line.strip()
        summary = SLANG_SUMMARY.match(line)
        if summary:
            if int(summary.group(1)):
                left.append(line)
            continue
        if WARNING.search(line) and not any(re.search(pattern, line) for pattern, _ in waivers):
            left.append(line)
    return left


def sources():
    files = sorted(RTL.glob("*.sv"))
    assert files, "no RTL found"
    return [str(path) for path in files]


def yosys(script, folder):
    assert shutil.which("yosys"), "yosys is missing"
    result = subprocess.run(["yosys", "-l", str(folder / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").exists() else ""
    assert result.returncode == 0, result.stderr + log[-3000:]
    return log


# FILTER

def test_filter_keeps_an_unwaived_warning():
    log = "ABC: + scorr\nWarning: wire 'x' is used but has no driver.\nEnd of script.\n"
    assert unexplained(log) == ["Warning: wire 'x' is used but has no driver."]


def test_filter_drops_a_waived_warning():
    log = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
    assert unexplained(log) == []


def test_filter_reads_slang_counts():
    assert unexplained("Build succeeded: 0 errors, 0 warnings\n") == []
    assert unexplained("Build succeeded: 0 errors, 2 warnings\n") == [
        "Build succeeded: 0 errors, 2 warnings"]
    assert unexplained("rtl/a.sv:3:5: warning: implicit conversion [-Wwidth-trunc]\n") == [
        "rtl/a.sv:3:5: warning: implicit conversion [-Wwidth-trunc]"]


# YOSYS

def test_rtl_reads_and_checks_clean(tmp_path):
    script = (f"read_slang -I {RTL} {' '.join(sources())} --top {TOP}; "
              f"hierarchy -top {TOP}; proc; check -assert")
    log = yosys(script, tmp_path)
    assert "Build succeeded: 0 errors" in log
    assert unexplained(log) == []


def test_rtl_synthesises_clean(tmp_path):
    script = (f"read_slang -I {RTL} {' '.join(sources())} --top {TOP}; "
              f"synth -top {TOP}; check -assert; stat")
    log = yosys(script, tmp_path)
    assert unexplained(log) == []
    cells = re.findall(r"^\s+(\d+) cells$", log, re.M)
    assert cells and int(cells[-1]) > 1000
    # the 765 thermometer lines and the codes must survive synthesis as flops
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+_$", log, re.M))
    assert flops > 765


# ICARUS

def test_rtl_compiles_in_icarus_without_warning(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(RTL), "-s", TOP,
                             "-o", str(tmp_path / "top.vvp"), *sources()],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "" and result.stderr.strip() == "", result.stderr
