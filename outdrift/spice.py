"""Small helpers for the project's ngspice runs."""

import re
import resource
import subprocess
from pathlib import Path


# ngspice expands the kit's device subcircuits in time that grows with the square of their number;
# these two settings cut the set-up of a whole lane from minutes to seconds and leave results unchanged.
SPICEINIT = "set skywaterpdk\nset ngbehavior=hsa\n"
OPTIONS = ".option num_threads=1\n.option klu bypass=1\n"

# ngspice's rusage lines and the names the benches print them under
RUSAGE = {
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Circuit Equations": "equations",
    "Transient analysis time": "tran_s",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "trunc_s",
    "Subckt and Param expansion time": "expand_s",
    "Netlist parsing time": "parse_s",
}


# the log signoff keeps of a deck's run, and ngspice's own CPU timers in it (`rusage all`),
# summed into a bench's cpu_s
RUN_LOG = "run.log"
CPU_LINES = ("Total analysis time (seconds)", "Subckt and Param expansion time",
             "Netlist parsing time")


class SimulationError(RuntimeError):
    pass


def cpu_seconds(path):
    """ngspice's CPU seconds of a run: every analysis, expansion and parsing, from its log."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    total, found = 0.0, set()
    for line in path.read_text(errors="replace").splitlines():
        label, equals, value = line.partition("=")
        if equals and label.strip() in CPU_LINES:
            try:
                total += float(value)
            except ValueError:
                raise SimulationError(f"{path}: unreadable line {line.strip()}") from None
            found.add(label.strip())
    if found != set(CPU_LINES):
        missing = ", ".join(sorted(set(CPU_LINES) - found))
        raise SimulationError(f"{path}: no CPU figures ({missing})")
    return total


def ports(netlist, name):
    """Port names of subcircuit `name` in a netlist text, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise SimulationError(f"no subcircuit {name} in the netlist")


def instance(label, cell, netlist, connections, default=None):
    """An X line that connects a cell's ports by name; every port must be given or defaulted."""
    nodes = []
    for port in ports(netlist, cell):
        if port in connections:
            nodes.append(connections[port])
        elif default is not None:
            nodes.append(default(port))
        else:
            raise SimulationError(f"port {port} of {cell} is not connected")
    lines, line = [], f"X{label}"
    for node in nodes + [cell]:
        if len(line) + len(node) > 100:
            lines.append(line)
            line = "+"
        line += " " + node
    lines.append(line)
    return "\n".join(lines)


def transient(saves, stop, ceiling, table):
    """Analysis lines: a transient to stop with a step ceiling, its CPU figures and a wrdata table."""
    return (".save " + " ".join(saves) + "\n"
            f".tran 10p {stop:.4e} 0 {ceiling:.3e}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\nrun\nrusage all\n"
            f"wrdata {table} {' '.join(saves)}\n.endc\n.end\n")


def rusage(log):
    """Figures of ngspice's `rusage all` report in a run log; every one must be there."""
    figures = {}
    for line in log.splitlines():
        label, equals, value = line.partition("=")
        if equals and label.strip() in RUSAGE:
            try:
                figures[RUSAGE[label.strip()]] = float(value)
            except ValueError:
                raise SimulationError(f"unreadable rusage line: {line.strip()}") from None
    missing = sorted(set(RUSAGE.values()) - set(figures))
    if missing:
        raise SimulationError(f"the run log lacks rusage figures {', '.join(missing)}")
    return figures


def run(deck, folder, name):
    """Run ngspice on a deck text in folder; returns CPU seconds. Any error is raised."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|singular|timestep too small|could not find", line, re.I)
           and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {name}: {reason}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), log
