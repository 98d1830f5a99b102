"""Small helpers for the project's ngspice runs."""

import os
import re
import resource
import subprocess
import tempfile
import threading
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


# the line ngspice prints with the modes it read from .spiceinit, and the modes it must name
MODE_LINE = re.compile(r"compatibility modes selected:\s*(.*)$", re.I)
MODES = {"hs", "a"}

# ngspice's program size after an analysis (`rusage all`), and the largest of this process's runs
SIZE_LINE = "Maximum ngspice program size"
SIZE_UNITS = {"bytes": 1 / 1048576, "kB": 1 / 1024, "MB": 1.0, "GB": 1024.0}
_largest = {"mb": 0.0}
_largest_lock = threading.Lock()


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    """The folder's .spiceinit, written only when it differs, and then whole at once: a run
    starting beside another never reads it empty or half written."""
    path = Path(folder) / ".spiceinit"
    try:
        if path.read_text() == SPICEINIT:
            return path
    except OSError:
        pass
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".spiceinit.")
    with os.fdopen(handle, "w") as stream:
        stream.write(SPICEINIT)
    os.replace(temporary, path)
    return path


def check_mode(log, name="the run"):
    """A run's log must show ngspice in the compatibility modes of SPICEINIT."""
    for line in log.splitlines():
        found = MODE_LINE.search(line)
        if found:
            modes = set(found.group(1).split())
            if MODES <= modes:
                return modes
            raise SimulationError(f"{name} ran in compatibility modes {sorted(modes)}, not "
                                  f"{sorted(MODES)}: {line.strip()}")
    if re.search(r"no compatibility mode selected", log, re.I):
        raise SimulationError(f"{name} ran with no compatibility mode: .spiceinit was not read")
    raise SimulationError(f"{name}: the log shows no compatibility mode")


def program_mb(log, name="the run"):
    """Largest ngspice program size in MB that a log's `rusage all` reports; there must be one."""
    sizes = []
    for line in log.splitlines():
        label, equals, value = line.partition("=")
        if not equals or label.strip() != SIZE_LINE:
            continue
        words = value.strip().rstrip(".").split()
        try:
            number, unit = float(words[0]), words[1]
            sizes.append(number * SIZE_UNITS[unit])
        except (ValueError, IndexError, KeyError):
            raise SimulationError(f"{name}: unreadable line {line.strip()}") from None
    if not sizes:
        raise SimulationError(f"{name}: no line '{SIZE_LINE}'")
    return max(sizes)


def log_mb(path):
    """program_mb of a run log file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return program_mb(path.read_text(errors="replace"), str(path))


def largest_mb():
    """Largest program size of the ngspice runs that run() made in this process."""
    with _largest_lock:
        return _largest["mb"]


def children_maxrss_mb():
    """Peak resident size of the largest child process waited for, and of this process."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    return children, own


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


def run_log_figures(folder):
    """CPU seconds and program size of a signoff deck run, from its log, which must show the
    compatibility mode."""
    path = Path(folder) / RUN_LOG
    cpu = cpu_seconds(path)
    text = path.read_text(errors="replace")
    check_mode(text, str(path))
    return {"cpu_s": cpu, "peak_mb": program_mb(text, str(path))}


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
    write_spiceinit(folder)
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
    check_mode(log, name)
    size = program_mb(log, name)
    with _largest_lock:
        _largest["mb"] = max(_largest["mb"], size)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), log
