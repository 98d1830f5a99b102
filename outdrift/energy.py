"""Energy drawn from supplies over a time window."""

import numpy as np


def integrate(time, power, start, stop):
    """Trapezoidal integral of power from start to stop, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(power, dtype=float)
    if time.ndim != 1 or time.shape != power.shape or len(time) < 2:
        raise ValueError("time and power must be equal one-dimensional arrays")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not np.all(np.isfinite(power)):
        raise ValueError("power holds a non-finite value")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the window must lie inside the waveform and start before it stops")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def supply_power(volts, currents):
    """Power delivered by SPICE voltage sources, whose branch current flows into the + node."""
    total = 0.0
    for volt, current in zip(volts, currents, strict=True):
        total = total - np.asarray(volt, dtype=float) * np.asarray(current, dtype=float)
    return total


def part_energies(time, rails, currents, start, stop):
    """Energy of each part from the sources that feed it.

    rails maps a part to {rail: volts}; currents maps (part, rail) to the branch current of its
    own source, which flows into the source's + node, so the part draws -volts * current, as
    supply_power gives. Every source of every part must be there."""
    energies = {}
    for part, volts in rails.items():
        if not volts:
            raise ValueError(f"part {part} has no rail")
        missing = [rail for rail in volts if (part, rail) not in currents]
        if missing:
            raise ValueError(f"no current of part {part} on rail {missing[0]}")
        power = supply_power(list(volts.values()), [currents[(part, rail)] for rail in volts])
        energies[part] = integrate(time, np.broadcast_to(power, np.shape(time)), start, stop)
    return energies
