import dataclasses
import math
import os
import sys

import numpy as np

from .loop import simulate
from .noise import BAND, clock_edges
from .params import CLOCK_JITTER_S, PERIOD, SAMPLE_RATE, ModelError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402

SETTLE_CYCLES = 256
TONE_HZ = 100e3

# the three tones of the model's rows, each with its own fixed seed, on one fixed record
TONES_HZ = (100e3, 200e3, 400e3)
TONE_SEEDS = (1, 2, 3)
RECORD_CYCLES = 16384


@dataclasses.dataclass(frozen=True)
class Tone:
    sndr_db: float
    peak_output_v: float
    runaway: bool
    tone_hz: float


def odd_bin(cycles, frequency=TONE_HZ):
    """The odd bin nearest a frequency, so the tone is coherent in the record."""
    return 2 * int(round(frequency * cycles * PERIOD / 2 - 0.5)) + 1


def tone(params, amplitude_dbfs=-6, tone_bin=None, cycles=RECORD_CYCLES, noise=True, seed=1,
         settle=SETTLE_CYCLES, jitter_rms=CLOCK_JITTER_S):
    """One coherent tone; with noise, the noise of both routes, the comparator's and the clock jitter."""
    if tone_bin is None:
        tone_bin = odd_bin(cycles)
    frequency = tone_bin * SAMPLE_RATE / cycles
    edges = clock_edges(settle + cycles, seed, jitter_rms) if noise else np.zeros(settle + cycles + 1)
    time = (np.arange(settle + cycles + 1) - settle) * PERIOD + edges
    vin = params.full_scale * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * frequency * time)

    run = simulate(params, vin, settle + cycles, noise=noise, seed=seed, edges=edges)
    bits = run.decisions[settle:]

    # a loop stuck at one decision has no tone, and its figure is the lowest there is
    if run.runaway or np.all(bits == bits[0]):
        return Tone(-math.inf, run.peak_output_v, run.runaway, frequency)
    try:
        value = measure.sndr(bits, SAMPLE_RATE, BAND, frequency)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    return Tone(value, run.peak_output_v, run.runaway, frequency)


def sndr_db(params, amplitude_dbfs=-6, tone_bin=None, cycles=RECORD_CYCLES, noise=True, seed=1):
    """SNDR of a coherent tone near 100 kHz in the 500 kHz band, after 256 settling cycles."""
    return tone(params, amplitude_dbfs, tone_bin, cycles, noise, seed).sndr_db


def three_tones(params, amplitude_dbfs=-6, noise=True):
    """The rows' tones near 100, 200 and 400 kHz on the fixed record, each with its own seed."""
    return [tone(params, amplitude_dbfs, odd_bin(RECORD_CYCLES, frequency), RECORD_CYCLES, noise, seed)
            for frequency, seed in zip(TONES_HZ, TONE_SEEDS)]


def worst_and_mean(figures):
    """The least and the mean of tone figures (dB); a loop with no tone at one of them reads minus infinity."""
    values = [float(value) for value in figures]
    if not values:
        raise ModelError("no tone figures to summarise")
    if any(math.isnan(value) for value in values):
        raise ModelError("a tone figure is not a number")
    return min(values), sum(values) / len(values)


def dc_mean(params, vin_fs, cycles=200, skip=8, noise=True, seed=1, jitter_rms=CLOCK_JITTER_S):
    """Mean decision over cycles after skip cycles from the reset state, vin in units of full scale."""
    edges = clock_edges(skip + cycles, seed, jitter_rms) if noise else None
    run = simulate(params, vin_fs * params.full_scale, skip + cycles, noise=noise, seed=seed, edges=edges)
    return float(np.mean(run.decisions[skip:]))
