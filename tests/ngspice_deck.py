"""Run a short ngspice deck of known answer and read the figures it echoes."""

import re
import subprocess


def figures(folder, lines, name):
    """Write lines as folder/name.sp, run ngspice on it, and return its 'name = number' lines.

    Any ngspice error or nonzero exit is raised, so a deck that cannot run never passes.
    """
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", log, re.I):
        raise RuntimeError(log)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
