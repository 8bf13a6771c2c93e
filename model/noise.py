import numpy as np

from .params import CLOCK_JITTER_S, SAMPLE_RATE

BAND = 500e3


def density_at(table_frequency, table_density, frequency):
    """One-sided density, linear in log frequency between table points, held outside the table."""
    frequency = np.maximum(np.asarray(frequency, dtype=float), table_frequency[0])
    return np.interp(np.log(frequency), np.log(table_frequency), table_density)


def in_band_rms(table_frequency, table_density, band=BAND):
    frequency = np.geomspace(table_frequency[0], band, 4001)
    return float(np.sqrt(np.trapezoid(density_at(table_frequency, table_density, frequency), frequency)))


def shaped_sequence(table_frequency, table_density, count, rng, sample_rate=SAMPLE_RATE):
    """Gaussian samples at sample_rate whose one-sided density follows the table up to sample_rate / 2."""
    white = np.fft.rfft(rng.standard_normal(count))
    bins = np.fft.rfftfreq(count, 1 / sample_rate)

    # unit-variance white noise has a one-sided density of 2 / sample_rate
    gain = np.sqrt(density_at(table_frequency, table_density, bins) * sample_rate / 2)
    gain[0] = 0.0
    return np.fft.irfft(white * gain, count)


def streams(seed):
    """Four independent generators from one seed: additive, reference, comparator and clock."""
    return [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(4)]


def clock_edges(cycles, seed, jitter_rms=CLOCK_JITTER_S):
    """Offset (s) of each of cycles + 1 clock edges from its nominal time, white from edge to edge."""
    return jitter_rms * streams(seed)[3].standard_normal(cycles + 1)


def loop_noise(params, cycles, seed):
    """Additive input noise (V), relative DAC current error and comparator noise (V), one value a cycle."""
    additive_stream, reference_stream, comparator_stream, _ = streams(seed)
    frequency = params.noise_frequency_hz

    additive = shaped_sequence(frequency, params.additive_v2_hz, cycles + 1, additive_stream)
    reference = shaped_sequence(frequency, params.reference_v2_hz, cycles, reference_stream)
    comparator = params.comparator_noise_v * comparator_stream.standard_normal(cycles)
    return additive, reference / params.full_scale, comparator
