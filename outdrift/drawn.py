"""Which form of a drawn cell a bench's netlist holds, and its inner nets' names in that form.

signoff simulates a drawn cell as Magic's extraction: one flat subcircuit under the line
"* CELL, extracted by Magic" (or "* CELL, extracted by the project" for the reduction of it that
outdrift.pexreduce writes and the configuration names as the cell's `extracted`), with the schematic's ports and net names, where the net n of
instance x1 becomes x1_n. The schematic keeps the hierarchy, so the same net is x1.n. Nets of
the cell's own level (outm, tb0, tap_data) keep their names in both forms.
"""

import re
import tomllib
from pathlib import Path

from outdrift import corners, spice

EXTRACTED = "extracted"
SCHEMATIC = "schematic"
CONFIGURATION = "signoff/outdriftslice.toml"
# the [[cell]] keys that make signoff simulate a netlist other than the schematic (kind models)
DRAWN_KEYS = ("layout", "extracted", "parasitics", "netlist")


def headers(cell):
    """The header lines of a flat extraction, in lower case: Magic's as signoff writes it, and the
    project's reduction of it (outdrift.pexreduce) as signoff writes a given `extracted` netlist."""
    return (f"* {cell.lower()}, extracted by magic", f"* {cell.lower()}, extracted by the project")


class NetlistFormError(spice.SimulationError):
    """The netlist holds a cell in neither form, or not in the form the configuration asks for."""


def _joined(text):
    """Lines with continuations joined and inline $ comments dropped."""
    return [re.sub(r"\s\$\s.*$", "", line) for line in re.sub(r"\n[ \t]*\+", " ", text).splitlines()]


def form(text, cell):
    """EXTRACTED when the cell's only subcircuit follows Magic's header line and holds no
    subcircuit instance, SCHEMATIC when it has no such header and instances subcircuits of the
    same text. Anything else (no subcircuit, two, a flat cell with no header, a header over a
    hierarchy) raises NetlistFormError."""
    if not isinstance(text, str) or not text.strip():
        raise NetlistFormError(f"the netlist is empty, so it holds no {cell}")
    lines = _joined(text)
    heads = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise NetlistFormError(f"the netlist holds {len(heads)} subcircuits {cell}, not one")
    head = heads[0]
    ends = [index for index in range(head + 1, len(lines))
            if re.match(r"\s*\.ends\b", lines[index], re.I)]
    if not ends:
        raise NetlistFormError(f"the subcircuit {cell} has no .ends")
    body = lines[head + 1:ends[0]]
    # signoff writes the cell's .global cards between the header and the subcircuit, and the
    # project's reduced extraction (outdrift.pexreduce) comment lines too
    before = head - 1
    while before >= 0 and (not lines[before].strip()
                           or lines[before].strip().lower().startswith(".global")
                           or (lines[before].strip().startswith("*")
                               and lines[before].strip().lower() not in headers(cell))):
        before -= 1
    marked = before >= 0 and lines[before].strip().lower() in headers(cell)
    defined = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", "\n".join(lines))}
    instances = [line for line in body if line.strip()[:1].lower() == "x"
                 and [word for word in line.split()[1:] if "=" not in word][-1:][0].lower() in defined]
    if marked and instances:
        raise NetlistFormError(f"{cell} carries Magic's header but instances subcircuits "
                               f"({instances[0].split()[0]}): not a flat extraction")
    if marked:
        return EXTRACTED
    if not instances:
        raise NetlistFormError(f"{cell} is flat but has no line '* {cell}, extracted by Magic' (or by the project) "
                               "before it: neither Magic's extraction nor the schematic")
    return SCHEMATIC


def inner(text, cell, path):
    """The name of net `path` (instance.net inside the cell, such as xfine_data.n5) in the form
    that the netlist holds: xfine_data.n5 in the schematic, xfine_data_n5 in the extraction."""
    return name(form(text, cell), path)


def name(found, path):
    if found == EXTRACTED:
        return path.replace(".", "_")
    if found == SCHEMATIC:
        return path
    raise NetlistFormError(f"no netlist form {found}")


def expanded(path):
    """A netlist file's text with its .include lines replaced by the files they name, as signoff
    includes a cell's given netlist."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"""\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", line, re.I)
        if not found:
            lines.append(line)
            continue
        named = Path(found.group(1))
        named = named if named.is_absolute() else path.parent / named
        if not named.is_file():
            raise NetlistFormError(f"{path} includes {named}, which is missing")
        lines.append(named.read_text())
    return "\n".join(lines) + "\n"


def configured(configuration=CONFIGURATION):
    """Cells that the models configuration simulates from their layout (or another given
    netlist) rather than their schematic."""
    path = Path(configuration)
    if not path.is_absolute():
        path = corners.ROOT / path
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistFormError(f"cannot read the configuration {path}: {error}") from None
    return {entry["name"] for entry in table.get("cell", []) if any(entry.get(key) for key in DRAWN_KEYS)}


def require(text, cells, drawn):
    """The form of each of `cells`: Magic's extraction for those in `drawn`, the schematic for the
    others. A drawn cell that came as its schematic fails, so a bench never measures the
    schematic in place of the layout."""
    found = {}
    for cell in cells:
        found[cell] = form(text, cell)
        if cell in drawn and found[cell] != EXTRACTED:
            raise NetlistFormError(f"{cell} is drawn, but $SIGNOFF_NETLIST holds its schematic, not "
                                   "Magic's extraction")
        if cell not in drawn and found[cell] != SCHEMATIC:
            raise NetlistFormError(f"{cell} is simulated as Magic's extraction, but the configuration "
                                   "gives it no layout")
    return found


def instances(deck, cell):
    """Names of the deck's instances of `cell`, whose last node word is the cell's name."""
    found = []
    for line in _joined(deck):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0].lower() == "x" and words[-1].lower() == cell.lower():
            found.append(words[0].lower())
    return found


def flat_probes(deck, text, cells):
    """A deck whose probes into each of `cells` that `text` holds as Magic's extraction are
    renamed to its flat nets: xsdl.xfine_data.n5 becomes xsdl.xfine_data_n5, xsdl.outm stays."""
    for cell in cells:
        if form(text, cell) != EXTRACTED:
            continue
        for instance in instances(deck, cell):
            pattern = re.compile(rf"(?<![\w.]){re.escape(instance)}\.((?:[^\s().=,]+\.)+)", re.I)
            deck = pattern.sub(lambda match: match.group(0)[:len(instance) + 1]
                               + match.group(1).replace(".", "_"), deck)
    return deck
