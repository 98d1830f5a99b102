"""A small stand-in for model.link.Link with a known eye, for the logic bench's own tests."""

import numpy as np

UI = 500e-12
STEP = 5e-12                 # delay a fine code
TAP = 250e-12                # delay a coarse tap
EYE = 0.96                   # open part of each bit, UI
MASTER_UI_CODES = round(UI / STEP)


class Link:
    def __init__(self, figures, seed, skew=0.0):
        self.rng = np.random.default_rng(seed)
        self.skew = skew
        self.environment(27.0, 1.8)

    def environment(self, temp_c, vdd):
        self.temp_c, self.vdd = temp_c, vdd

    def delay(self, tap, fine):
        return tap * TAP + fine * STEP + self.skew

    def take(self, bits, delay):
        shift = int(np.floor(delay / UI))
        fraction = delay / UI - shift
        # a later sampling clock takes a later bit
        index = np.arange(len(bits)) + shift
        picked = np.asarray(bits)[np.clip(index, 0, len(bits) - 1)].astype(np.int8)
        picked[index >= len(bits)] = 0
        if abs(fraction - 0.5) > EYE / 2:
            noisy = self.rng.integers(0, 2, len(bits)).astype(np.int8)
            nearer = index - 1 if fraction < 0.5 else index + 1
            previous = np.asarray(bits)[np.clip(nearer, 0, len(bits) - 1)]
            changed = previous != picked
            picked = np.where(changed, noisy, picked)
        return picked

    def sample(self, bits, codes, idle_before=0.0):
        d = self.take(bits, self.delay(codes.sel_d, codes.fine_d))
        e = self.take(bits, self.delay(codes.sel_e, codes.fine_e))
        return d, e

    def master(self, codes):
        early = (codes.fine_m - codes.fine_d) * STEP < UI
        return (0, 1) if early else (1, 0)
