"""Figures of an ideal slice with known answers, for the model's tests: a lossless link with
square pulses, equal rise and fall delays, a linear delay line and no data-dependent delay."""

import numpy as np

from model.figures import DRIFT_CODES, RUN_LENGTHS, SDL_CODES, DriftPoint, Figures
from outdrift.lanedeck import TAPS, UI

STEP = 5e-12
SWING = 0.3                 # V at the pad
LATENCY = 100e-12           # driver and line
LINE_ZERO = 3e-9            # sdl at tap 0 and code 0
LINE_STEP = 5e-12           # per fine code
TAP_STEP = 150e-12
SLOWER = 1.1                # the delay line at the low supply point


def ideal(corner="tt", slower=SLOWER):
    pulse = np.zeros(int(24 * UI / STEP))
    start = int(LATENCY / STEP)
    pulse[start:start + int(UI / STEP)] = SWING
    codes = np.asarray(SDL_CODES, dtype=float)
    drift_codes = np.asarray(DRIFT_CODES, dtype=float)
    line = list(LINE_ZERO + codes * LINE_STEP)
    low_supply = list(slower * (LINE_ZERO + drift_codes * LINE_STEP))
    same = list(LINE_ZERO + drift_codes * LINE_STEP)
    taps = [tap * TAP_STEP for tap in range(TAPS)]
    return Figures(
        corner=corner, generated_by="model.ideal", temp_c=27.0, vdd=1.8, vddq=0.6,
        provisional=[],
        vref_ratio=SWING / 2 / 0.6, pad_low=0.0, pad_high=SWING, pulse_step=STEP,
        pulse_dq=[float(value) for value in pulse], pulse_dqs=[float(value) for value in pulse],
        rx_rise=200e-12, rx_fall=200e-12, pad_slew_rise=SWING / STEP, pad_slew_fall=-SWING / STEP,
        path_rise=[1e-9] * RUN_LENGTHS, path_fall=[1e-9] * RUN_LENGTHS,
        sdl_rise=line, sdl_fall=list(line), tap_rise=taps, tap_fall=list(taps),
        first_rise=0.0, first_fall=0.0,
        phgen_clock=400e-12, phgen_clock_e=400e-12, phgen_data=400e-12,
        phase_d=[0.0] * 4, phase_e=[0.0] * 4, divider_duty_d=0.0, divider_duty_e=0.0,
        decision_d=0.0, decision_e=0.0, aperture=0.0,
        mpd_r_flip=0.0, mpd_f_flip=0.0,
        deser_low=-50e-12, deser_high=675e-12, deser_out_min=300e-12, deser_out_max=400e-12,
        drift=[DriftPoint(temp_c=-40.0, vdd=1.8, sdl_rise=list(same), sdl_fall=list(same),
                          tap7_rise=taps[-1], tap7_fall=taps[-1], decision_d=0.0,
                          decision_e=0.0, phgen_clock=400e-12, phgen_data=400e-12),
               DriftPoint(temp_c=27.0, vdd=1.71, sdl_rise=low_supply,
                          sdl_fall=list(low_supply), tap7_rise=slower * taps[-1],
                          tap7_fall=slower * taps[-1], decision_d=0.0, decision_e=0.0,
                          phgen_clock=400e-12, phgen_data=400e-12)])
