"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import numpy as np


def read(path, names):
    """Columns of a wrdata table by name; the first column is the scale.

    Every requested name must be there and every row must parse, or it is an error.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header:
        raise ValueError(f"{path}: no header line")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the {len(header)} header names")
    plain = [_plain(name) for name in header]
    columns = {}
    for name in names:
        if _plain(name) not in plain:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = table[:, plain.index(_plain(name))]
    columns["scale"] = table[:, 0]
    return columns


def _plain(name):
    """v(node) and node name the same column."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name
