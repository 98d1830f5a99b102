import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from outdrift import prbs

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).parent / "rtl"
FIGURE = re.compile(r"^(\w+) = (-?\w+)$")


def run_bench(name, folder):
    """Figures a unit bench prints, one `name = value` a line; repeated names collect in a list."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is missing"
    image = folder / f"{name}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", name,
                            "-o", str(image), str(BENCHES / f"{name}.sv"), *sources],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                         timeout=120)
    assert sim.returncode == 0 and not sim.stderr.strip(), sim.stderr
    figures = {}
    for line in sim.stdout.splitlines():
        match = FIGURE.match(line.strip())
        assert match, f"unexpected line {line!r}"
        figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def test_decode_changes_one_line_a_step(tmp_path):
    figures = run_bench("therm_tb", tmp_path)
    assert figures["steps"] == ["510"]
    assert figures["errors"] == ["0"]


def test_prbs_generator_matches_the_reference_and_checker_counts(tmp_path):
    figures = run_bench("prbs_tb", tmp_path)
    words = [int(value, 16) for value in figures["tx_word"]]
    bits = prbs.prbs7(32 * len(words))
    expected = [int(np.dot(bits[32 * w:32 * w + 32].astype(np.int64), 1 << np.arange(32)))
                for w in range(len(words))]
    assert words == expected
    assert figures["clean_errors"] == ["0"]
    # one wrong bit is seen by its own check and by the two that use it as history
    assert figures["flipped_errors"] == ["3"]


def test_receive_path_words_offsets_and_alignment(tmp_path):
    figures = run_bench("rx_tb", tmp_path)
    assert figures["words_expected"] == ["16"]
    assert figures["words_received"] == ["16"]
    assert figures["word_errors"] == ["0"]
    assert figures["first_errors"] == ["0"]
    assert figures["extra_words"] == ["0"]
    assert figures["align_found"] == ["1", "1", "1"]
    assert figures["align_offset"] == ["11", "2", "27"]
    assert figures["idle"] == ["1"]


def test_logic_fault_applies_and_compiles(tmp_path):
    patch = ROOT / "tests" / "faults" / "logic_vote_without_transition.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    changed = (tmp_path / "rtl" / "dqslice_phase_detector.sv").read_text()
    assert changed != (ROOT / "rtl" / "dqslice_phase_detector.sv").read_text()
    sources = sorted(str(path) for path in (tmp_path / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path / "rtl"), "-s",
                            "dqslice_logic", "-o", str(tmp_path / "top.vvp"), *sources],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr


def rtl_params():
    text = (ROOT / "rtl" / "dqslice_params.svh").read_text()
    return {name: int(value) for name, value in
            re.findall(r"^localparam int (\w+) = (-?\d+);", text, re.M)}


def track_reference(rows, params):
    """The tracking loop's arithmetic as the datasheet gives it, word by word."""
    one = 1 << params["TRACK_FRAC_BITS"]
    kp, ki, limit = params["TRACK_KP"], params["TRACK_KI"], params["TRACK_INTEG_MAX"]
    shift = params["TRACK_INTEG_SHIFT"]
    integ = phase = 0
    out = []
    for valid, transitions, vote, block_down in rows:
        up = down = pinned = 0
        if valid and transitions:
            integ_next = max(-limit, min(limit, integ + ki * vote))
            total = phase + kp * vote + (integ_next >> shift)
            up, down = int(total >= one), int(total <= -one)
            if down and block_down:
                integ = phase = 0
                up = down = 0
                pinned = 1
            else:
                total -= (up - down) * one
                integ, phase = integ_next, max(-(one - 1), min(one - 1, total))
        out.append((up, down, pinned))
    return out


def test_tracking_loop_matches_its_arithmetic(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is missing"
    image = tmp_path / "track.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s",
                            "track_tb", "-o", str(image), str(BENCHES / "track_tb.sv"), *sources],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0 and not sim.stderr.strip(), sim.stderr
    rows = [tuple(int(value) for value in line.split()[1:])
            for line in sim.stdout.splitlines() if line.strip()]
    assert len(rows) == 400 and all(len(row) == 8 for row in rows)
    expected = track_reference([(row[1], row[2], row[3], row[4]) for row in rows], rtl_params())
    assert [row[5:] for row in rows] == expected
    ups = sum(row[5] for row in rows)
    downs = sum(row[6] for row in rows)
    # the votes lean up for the first 150 words and down after, and the block pins the loop
    assert ups > 10 and downs > 10
    assert sum(row[7] for row in rows[300:330]) > 0
    assert all(not row[6] for row in rows[300:330])


def master_reference(start, flips, cycles, params, latency=4):
    """Codes after each cycle of model.loop.MasterLoop on a detector that reads the code
    `latency` cycles late: reading late from flips[0] up, early below flips[1]."""
    from model import loop
    master = loop.MasterLoop(params, start)
    history = [start] * latency
    rows = []
    for _ in range(cycles):
        code = history[-latency]
        vote = loop.master_vote(int(code >= flips[0]), int(code < flips[1]))
        master.cycle(vote, True)
        history.append(master.code)
        rows.append((master.code, int(master.zone)))
    return rows


def test_master_loop_latency_zone_home_clamp_and_limit(tmp_path):
    from model import loop
    image = tmp_path / "master_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s",
                            "master_tb", "-o", str(image), str(BENCHES / "master_tb.sv"),
                            *sources], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stderr
    traces = {"single": [], "zone": []}
    figures = {}
    for line in sim.stdout.splitlines():
        words = line.split()
        if words and words[0] in traces:
            traces[words[0]].append((int(words[1]), int(words[2])))
        elif "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = int(value)
    params = loop.read_params()
    assert figures["reset_code"] == 40
    assert figures["uncounted_move"] == 0
    # cycle by cycle as the model's master, from 40 at the start and after home
    assert traces["single"] == master_reference(40, (100, 100), 400, params)
    assert traces["zone"] == master_reference(40, (102, 99), 400, params)
    # at rest the master toggles across the flip, and rests inside a zone
    assert {code for code, _ in traces["single"][-100:]} == {99, 100}
    resting = {code for code, _ in traces["zone"][-100:]}
    assert len(resting) == 1 and resting <= {99, 100, 101}
    assert traces["single"][-1][1] == 1 and traces["zone"][-1][1] == 1
    # the climb from 40 to the flip takes two steps a latency once the votes agree
    reached = next(index for index, (code, _) in enumerate(traces["single"]) if code >= 100)
    assert 110 <= reached <= 130
    assert figures["home_code"] == 40 and figures["home_zone"] == 0
    # the clamp steps every cycle up to data + N/2 and rests there
    assert figures["clamp_move"] == 20
    assert figures["clamp_code"] == 160
    assert figures["top_code"] == 255
    assert figures["master_limit"] == 1
