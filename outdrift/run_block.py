"""Run a plain block deck at one corner outside signoff, the way signoff lays it out."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from outdrift import corners, drawn
from outdrift.spice import SimulationError, check_mode, write_spiceinit

ROOT = corners.ROOT
DRAWN_CELLS = ("sdl", "sdl_dq")


def cell_netlist(netlist=None):
    """Every cell's schematic, or, for the cells that the file `netlist` holds as Magic's
    extraction, that extraction."""
    given = Path(netlist).read_text() if netlist else ""
    drawn_cells = [path.stem for path in sorted((ROOT / "cells").glob("*.spice"))
                   if re.search(rf"(?im)^\s*\.subckt\s+{path.stem}\s", given)]
    for cell in drawn_cells:
        if drawn.form(given, cell) != drawn.EXTRACTED:
            raise drawn.NetlistFormError(f"{netlist} holds {cell}, but not as Magic's extraction")
    schematics = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))
                  if path.stem not in drawn_cells]
    return given + "".join(schematics)


def extracted_environment(corner, netlist, folder):
    """signoff's environment for a run outside it: a header at the corner and the cells with
    the drawn ones from Magic's extraction in `netlist`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner))
    (folder / "cells.spice").write_text(cell_netlist(netlist))
    os.environ["SIGNOFF_DIR"] = str(folder)
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")


def run(deck, corner, folder=None, netlist=None):
    deck = Path(deck).resolve()
    folder = Path(folder or ROOT / "build" / "blocks" / deck.stem / corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner))
    write_spiceinit(folder)
    cells = cell_netlist(netlist)
    (folder / "cells.spice").write_text(cells)
    title, _, body = deck.read_text().partition("\n")
    body = drawn.flat_probes(body, cells, DRAWN_CELLS)
    run_deck = folder / deck.name
    body = body.replace("$ROOT", str(ROOT))
    run_deck.write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result, folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="Magic's extraction of drawn cells, in place of their schematics")
    args = parser.parse_args()
    try:
        result, folder = run(args.deck, args.corner, netlist=args.netlist)
    except (OSError, SimulationError) as error:
        print(f"block run failed: {error}", file=sys.stderr)
        return 1
    figures = [line for line in result.stdout.splitlines()
               if " = " in line and not line.startswith(("Reference", "Note", "Doing"))]
    print("\n".join(figures))
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", log, re.I):
        print(f"ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    try:
        check_mode(log, str(folder / "run.log"))
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
