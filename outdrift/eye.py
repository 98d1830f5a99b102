"""Eye measurements on a simulated waveform with the bits that it carries."""

import numpy as np


def scan(time, volts, bits, ui, start, stop, threshold, points=400):
    """Sampling margins for bit k taken at t0 + k * ui, for t0 on a grid from start to stop.

    Returns (t0 grid, opening, margin). The opening is the lowest '1' minus the highest '0'; the
    margin is the smaller distance of either class from the threshold, negative where a bit falls
    on the wrong side.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and volts must be equal one-dimensional arrays")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("the bits must hold both ones and zeros")
    if not stop > start or ui <= 0:
        raise ValueError("empty phase window")
    grid = np.linspace(start, stop, points)
    offsets = np.arange(len(bits)) * ui
    if grid[0] + offsets[0] < time[0] or grid[-1] + offsets[-1] > time[-1]:
        raise ValueError("the waveform does not cover every bit at every phase")
    samples = np.interp(grid[:, None] + offsets[None, :], time, volts)
    ones = samples[:, bits == 1]
    zeros = samples[:, bits == 0]
    opening = ones.min(axis=1) - zeros.max(axis=1)
    margin = np.minimum(ones.min(axis=1) - threshold, threshold - zeros.max(axis=1))
    return grid, opening, margin


def width(grid, margin):
    """Length of the longest run of grid points with a positive margin.

    A run that touches either end of the grid is not enclosed, so the window was too small and the
    width is unknown: that is an error.
    """
    open_points = np.asarray(margin) > 0
    if not open_points.any():
        return 0.0
    best_length = 0
    best_span = None
    run_start = None
    for index, is_open in enumerate(np.append(open_points, False)):
        if is_open and run_start is None:
            run_start = index
        elif not is_open and run_start is not None:
            if index - run_start > best_length:
                best_length = index - run_start
                best_span = (run_start, index - 1)
            run_start = None
    first, last = best_span
    if first == 0 or last == len(open_points) - 1:
        raise ValueError("the open eye reaches the end of the phase window")
    step = grid[1] - grid[0]
    return best_length * step


def crossings(time, volts, threshold, rising):
    """Times at which volts crosses threshold in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    above = volts > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, volts, threshold):
    """Crossing times of both directions in time order, with +1 for rising and -1 for falling."""
    rising = crossings(time, volts, threshold, True)
    falling = crossings(time, volts, threshold, False)
    times = np.concatenate((rising, falling))
    directions = np.concatenate((np.ones(len(rising)), -np.ones(len(falling))))
    order = np.argsort(times)
    return times[order], directions[order]


def first_rise(time, volts, threshold, after):
    """Time of the first upward crossing of threshold after `after`."""
    edges = crossings(time, volts, threshold, rising=True)
    edges = edges[edges > after]
    if not len(edges):
        raise ValueError("no rising crossing after the given time")
    return float(edges[0])


def measure(time, volts, bits, ui, after, threshold, points=400):
    """Eye of a burst whose bits start after `after`; returns (height, width in seconds).

    The first rising crossing after `after` is taken as the leading edge of the first '1', which
    places the phase window; the window spans 1.5 UI around the expected bit centre.
    """
    bits = np.asarray(bits)
    ones = np.nonzero(bits == 1)[0]
    if not len(ones):
        raise ValueError("the bits hold no one")
    edge = first_rise(time, volts, threshold, after) - ones[0] * ui
    grid, opening, margin = scan(time, volts, bits, ui, edge - 0.25 * ui, edge + 1.25 * ui,
                                 threshold, points)
    return float(opening.max()), float(width(grid, margin))


# PHASES MODULO ONE UI

def phase(times, ui):
    """Circular mean of times modulo one UI, in [0, ui)."""
    times = np.asarray(times, dtype=float)
    if not len(times):
        raise ValueError("no times to average")
    angles = 2 * np.pi * times / ui
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 1e-6:
        raise ValueError("the times spread evenly over the UI and have no mean phase")
    return float(np.angle(mean) / (2 * np.pi) * ui) % ui


def wrap(delta, ui):
    """A time difference folded into [-ui/2, ui/2)."""
    return (np.asarray(delta) + ui / 2) % ui - ui / 2


def crossing_spread(crossing_times, ui):
    """Spread of crossing times modulo one UI and the phase of the eye's centre between them.

    Returns (spread, centre): the crossings are folded around their circular mean, the spread is
    the latest minus the earliest, and the centre lies half a UI from the middle of that range.
    """
    crossing_times = np.asarray(crossing_times, dtype=float)
    if crossing_times.ndim != 1 or len(crossing_times) < 4:
        raise ValueError("too few crossings to measure their spread")
    mean = phase(crossing_times, ui)
    folded = wrap(crossing_times - mean, ui)
    spread = float(folded.max() - folded.min())
    centre = (mean + (folded.max() + folded.min()) / 2 + ui / 2) % ui
    return spread, float(centre)


def clock_offset(clock_times, centre, ui):
    """How late clock edges sit after an eye centre, folded into half a UI either way."""
    return float(wrap(phase(clock_times, ui) - centre, ui))
