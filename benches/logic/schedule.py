"""Strobe and rclk schedule of a burst, deser's delivery order and the thermometer count."""

import numpy as np

PS = 1e-12
UI_PS = 500
BYTE_EDGES = 8
WORD_BITS = 32
RCLK_PS = BYTE_EDGES * UI_PS       # 250 MHz while strobe edges pass
CLK250_PS = 4000
WORD_PS = 4 * CLK250_PS
PREAMBLE_EDGES = 8
POSTAMBLE_EDGES = 16
DESER_DELAY_PS = (300, 550)        # deser's outputs after each rclk rise
FINE_UNITS = 255

# deser's pipeline: frame k (edges 4k to 4k+3) enters the frame register on edge 4k+5 and the
# rise on edge 8r hands out the two frames of edges 8r-12 to 8r-5
DELIVERY_LAG_EDGES = 12


class ScheduleError(ValueError):
    pass


# BURST

def burst_bits(data_bits):
    """DQ levels a strobe edge: preamble zeros, the data, postamble zeros."""
    data = np.asarray(data_bits, dtype=np.int8)
    if data.ndim != 1 or len(data) % WORD_BITS or not len(data):
        raise ScheduleError("a burst carries whole 32-bit words")
    if np.any((data != 0) & (data != 1)):
        raise ScheduleError("burst bits hold only 0 and 1")
    return np.concatenate([np.zeros(PREAMBLE_EDGES, np.int8), data,
                           np.zeros(POSTAMBLE_EDGES, np.int8)])


def rclk_rises(edges, first_edge_ps, strobe_delay_ps):
    """rclk rise times of a burst of `edges` strobe edges whose first edge leaves the transmit pad
    at first_edge_ps; rclk rises with every eighth edge after the strobe path's delay."""
    if edges <= 0 or edges % BYTE_EDGES:
        raise ScheduleError("a burst has whole bytes of strobe edges")
    if strobe_delay_ps < 0:
        raise ScheduleError("the strobe path cannot have a negative delay")
    return [int(round(first_edge_ps + strobe_delay_ps + rise * RCLK_PS))
            for rise in range(edges // BYTE_EDGES)]


def delivered_edges(rise):
    """Sample indices (strobe edges of this burst) handed out on rclk rise `rise`; negative ones
    are the last frames left in deser by the burst before."""
    first = BYTE_EDGES * rise - DELIVERY_LAG_EDGES
    return list(range(first, first + BYTE_EDGES))


def output_times(rises, deser_delay_ps):
    """When deser's outputs change for each rise, checked against its stated range."""
    low, high = DESER_DELAY_PS
    if not low <= deser_delay_ps <= high:
        raise ScheduleError(f"deser output delay {deser_delay_ps} ps outside {low} to {high} ps")
    return [rise + int(round(deser_delay_ps)) for rise in rises]


class Deser:
    """deser's frames across bursts: samples of the present burst and the stale frames the burst
    before left behind, which come out on the first rises of the next."""

    def __init__(self, rng):
        # power-up state of the frame and holding registers
        self.stale = rng.integers(0, 2, size=(2, DELIVERY_LAG_EDGES), dtype=np.int8)
        self.toggle = 0

    def byte(self, rise, data, edge):
        """(rx_d, rx_e, rx_tog) for one rise; data and edge are the burst's samples so far."""
        first = BYTE_EDGES * rise - DELIVERY_LAG_EDGES
        last = first + BYTE_EDGES
        if last > len(data):
            raise ScheduleError(f"sample {last - 1} is not computed yet")
        if first >= 0:
            d, e = data[first:last], edge[first:last]
        else:
            stale = slice(first + DELIVERY_LAG_EDGES, min(last, 0) + DELIVERY_LAG_EDGES)
            d = np.concatenate([self.stale[0][stale], np.asarray(data[:max(last, 0)], np.int8)])
            e = np.concatenate([self.stale[1][stale], np.asarray(edge[:max(last, 0)], np.int8)])
        self.toggle ^= 1
        return pack(d), pack(e), self.toggle

    def end_burst(self, data, edge):
        """Keep what the last rise leaves inside deser: the holding register has the frame of
        edges E-12 to E-9 and the frame register that of E-8 to E-5. The burst's last frame (E-4
        to E-1) has no ckd1 edge after it and is lost."""
        edges = len(data)
        stale = np.zeros((2, DELIVERY_LAG_EDGES), np.int8)
        for row, samples in enumerate((data, edge)):
            stale[row, :8] = samples[edges - 12:edges - 4]
            stale[row, 8:] = samples[edges - 8:edges - 4]
        self.stale = stale


def pack(bits):
    """Bits in time order to an integer, bit 0 first in time."""
    bits = np.asarray(bits, dtype=np.uint8) & 1
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def unpack(value, width):
    return np.array([(int(value) >> position) & 1 for position in range(width)], np.int8)


# THERMOMETER

def therm_count(value, width=FINE_UNITS):
    """Code from thermometer lines 1..c on (bit k-1 is line k); anything else fails."""
    if value is None:
        raise ScheduleError("no thermometer value")
    if isinstance(value, str):
        text = value.strip()
        if len(text) != width or set(text) - {"0", "1"}:
            raise ScheduleError(f"thermometer vector is not {width} known bits: {text!r}")
        value = int(text, 2)
    value = int(value)
    if value < 0 or value >> width:
        raise ScheduleError(f"thermometer value wider than {width} lines")
    code = value.bit_length()
    if value != (1 << code) - 1:
        raise ScheduleError(f"lines are not a thermometer: {value:#x}")
    return code
