"""Reset test of the slice logic in Icarus: output bits that are unknown while rst_n is low."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from outdrift import corners

ROOT = corners.ROOT
BENCH = Path("benches") / "logic" / "reset_tb.sv"
FIGURE = re.compile(r"^(checked_output_bits|unknown_output_bits) = (\d+)$")
TIMEOUT_S = 300          # a hung simulation is a failure, never a pass


class ResetTestError(RuntimeError):
    """The reset bench did not build, crashed or printed something it should not."""


def parse(text):
    """Unknown output bits from the bench's log; every line must be one of its two figures."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise ResetTestError(f"unexpected line in the reset log: {line!r}")
        if match.group(1) in figures:
            raise ResetTestError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))
    for name in ("checked_output_bits", "unknown_output_bits"):
        if name not in figures:
            raise ResetTestError(f"the reset log has no {name}")
    if figures["checked_output_bits"] == 0:
        raise ResetTestError("the reset bench checked no output bits")
    if figures["unknown_output_bits"] > figures["checked_output_bits"]:
        raise ResetTestError("more unknown bits than bits checked")
    return figures["unknown_output_bits"]


def run(folder, root=ROOT):
    """Build and run the reset bench in folder; returns the number of unknown output bits."""
    folder = Path(folder)
    root = Path(root)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no RTL under {root / 'rtl'}")
    commands = folder / "reset.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "reset_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-f", str(commands), "-I", str(root / "rtl"),
         "-s", "reset_tb", "-o", str(image), *map(str, sources), str(root / BENCH)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        raise ResetTestError(f"iverilog failed:\n{build.stderr}")
    if build.stdout.strip() or build.stderr.strip():
        raise ResetTestError(f"iverilog warned:\n{build.stdout}{build.stderr}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder, timeout=TIMEOUT_S)
    (folder / "reset.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetTestError(f"vvp ended with {sim.returncode}:\n{sim.stderr}")
    if sim.stderr.strip():
        raise ResetTestError(f"vvp wrote to stderr:\n{sim.stderr}")
    return parse(sim.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic" / "reset"))
    args = parser.parse_args(argv)
    unknown = run(args.folder)
    print(f"reset_unknown_outputs = {unknown}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
