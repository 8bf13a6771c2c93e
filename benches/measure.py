import math
import re

import numpy as np


class MeasureError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error


def read_columns(path, columns=None):
    lines = read_lines(path)

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from error
        if columns is not None and len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: ragged row")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_loop_gain(path):
    data = read_columns(path, 3)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    return frequency, data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, loop_gain):
    """Margin at the highest falling unity crossing of a return ratio."""
    magnitude = np.abs(loop_gain)
    falling = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if falling.size == 0:
        raise MeasureError("the loop gain has no falling unity crossing")
    index = falling[-1]

    # interpolate in log frequency and dB between the two points
    db = 20 * np.log10(magnitude[index:index + 2])
    share = db[0] / (db[0] - db[1])
    phase = np.unwrap(np.angle(loop_gain[index:index + 2]))
    crossing_phase = phase[0] + share * (phase[1] - phase[0])
    log_frequency = np.log10(frequency[index:index + 2])
    crossing = 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))

    margin = math.degrees(crossing_phase) + 180.0
    margin = (margin + 180.0) % 360.0 - 180.0
    return margin, crossing


def sample_bits(time, voltage, first_edge, period, count, threshold):
    """Logic levels of a waveform at count instants first_edge + k period."""
    instants = first_edge + period * np.arange(count)
    if count < 1 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the sampling instants leave the waveform")
    levels = np.interp(instants, time, voltage)
    return np.where(levels > threshold, 1, -1)


def bitstream_mean(bits):
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all(np.isin(bits, (-1, 1))):
        raise MeasureError("a bitstream holds only -1 and +1")
    return float(bits.mean())


def first_rise(time, voltage, threshold, after=0.0):
    above = (voltage > threshold) & (time >= after)
    index = np.argmax(above)
    if not above[index]:
        raise MeasureError("the signal never rises past its threshold")
    if index == 0 or time[index - 1] < after:
        return float(time[index])
    share = (threshold - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def settle_time(time, value, start, band=0.01, least=0.0):
    """Time from start until value stays within a share of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    if abs(final) <= least:
        raise MeasureError("the final value is not above its least magnitude")
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if outside.size == 0 or outside[-1] == 0:
        raise MeasureError("the waveform never leaves the band of its final value")
    return float(time[outside[-1] + 1] - start)


def shortest_pulse(time, voltage, threshold):
    """Narrowest high pulse, between rising and falling threshold crossings."""
    high = voltage > threshold
    edges = np.nonzero(np.diff(high.astype(int)))[0]
    crossings = []
    for index in edges:
        share = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
        crossings.append((time[index] + share * (time[index + 1] - time[index]), high[index + 1]))
    widths = [fall - rise for (rise, rising), (fall, falling) in zip(crossings, crossings[1:])
              if rising and not falling]
    if not widths:
        raise MeasureError("no whole high pulse in the waveform")
    return float(min(widths))


def power_spectrum(bits):
    """Hann-windowed power spectrum of a bitstream less its mean, bins 0 to N/2."""
    bits = np.asarray(bits, dtype=float)
    return np.abs(np.fft.rfft((bits - bits.mean()) * np.hanning(bits.size))) ** 2


def sndr(bits, sample_rate, band, signal_frequency):
    """SNDR in dB of a bitstream's tone, Hann window, noise and harmonics in band."""
    bits = np.asarray(bits, dtype=float)
    count = bits.size
    if count < 256:
        raise MeasureError("a spectrum needs at least 256 samples")
    spectrum = power_spectrum(bits)
    resolution = sample_rate / count
    band_bins = int(math.floor(band / resolution))
    signal_bin = int(round(signal_frequency / resolution))
    if not 3 <= signal_bin <= band_bins - 2:
        raise MeasureError("the tone must lie inside the band, clear of DC")

    signal_bins = range(signal_bin - 2, signal_bin + 3)
    signal = spectrum[signal_bins.start:signal_bins.stop].sum()
    noise = sum(spectrum[k] for k in range(2, band_bins + 1) if k not in signal_bins)
    if noise <= 0 or signal <= 0:
        raise MeasureError("no signal or no noise in band")
    return 10 * math.log10(signal / noise)


# noise routes, first match wins; every device of the noise deck must fall in one
NOISE_ROUTES = [
    ("additive", "xdac.xp[pn][0-9]"),
    ("additive", "xdac.x[pc][cn][0-9]"),
    ("reference", "xdac.*"),
    ("reference", "xbias.*"),
    ("reference", "xbiasamp.*"),
    ("reference", "rref"),
    ("additive", "xsabnet.*"),
    ("additive", "xamp.*"),
    ("additive", "xcmfb.*"),
    # an extraction ties each net that only capacitors reach to ground by 1e15 ohm, an element of
    # the drawn cell itself, whose noise is negligible but must still fall in a route
    ("additive", "xsabnet"),
    ("additive", "xamp"),
    ("additive", "xcmfb"),
    ("additive", "xeld.*"),
    ("additive", "xcomparator.*"),
    ("additive", "rin[pn]"),
    ("bench", "r[a-z]*"),
]

TOTAL = "inoise_total"


def read_noise_contributions(path):
    """Integrated input-referred noise of each device, from ngspice's print of the noise2 plot."""
    lines = read_lines(path)

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        try:
            number_value = float(value)
        except ValueError:
            number_value = None
        if not equals or number_value is None or not math.isfinite(number_value):
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        if name.startswith(TOTAL):
            values[name] = number_value
    if TOTAL not in values:
        raise MeasureError(f"{path}: no {TOTAL}")
    return values


def device_names(names):
    """The names that are a device's total, not one of its parts (its name and a suffix)."""
    known = set(names)
    return [name for name in names
            if not any(name[index] in "_ " and name[:index] in known
                       for index in range(1, len(name)))]


def device_instance(key):
    """Instance path of a device key such as n.xdac.xmp0.nsg13_lv_pmos, r.xamp.rfloat0 or rinp."""
    words = key.split(".")
    return ".".join(words[1:-1]) if len(words) > 2 else key


def noise_route(instance, routes=NOISE_ROUTES):
    import fnmatch

    route = next((group for group, pattern in routes if fnmatch.fnmatchcase(instance, pattern)), None)
    if route is None:
        raise MeasureError(f"device {instance} is in no noise route")
    return route


def device_totals(values):
    """Each device's total, dropping its parts (a part's name is its device's name and a suffix)."""
    names = [name for name in values if name != TOTAL]
    totals = {}
    for name in device_names(names):
        instance = device_instance(name[len(TOTAL) + 1:])
        totals[instance] = math.hypot(totals.get(instance, 0.0), values[name])
    return totals


def noise_routes(values, routes=NOISE_ROUTES, tolerance=0.02):
    """Root-sum-square noise of each route; fails on a device in no route or totals that disagree."""
    sums = {}
    for instance, value in device_totals(values).items():
        route = noise_route(instance, routes)
        sums[route] = sums.get(route, 0.0) + value ** 2

    total = values[TOTAL]
    if total <= 0 or abs(math.sqrt(sum(sums.values())) / total - 1) > tolerance:
        raise MeasureError("the devices do not add up to the total noise")
    return {route: math.sqrt(power) for route, power in sums.items()}


SPECTRUM = "onoise_"


def read_vector_names(path):
    """Vector names from ngspice's display of a plot."""
    lines = read_lines(path)
    names = [match.group(1) for match in
             (re.match(r"^\s+(\S+)\s*:\s*(voltage-density|frequency)", line) for line in lines)
             if match]
    if not names:
        raise MeasureError(f"{path}: no vectors listed")
    return names


def noise_route_spectra(spectra, output_total, input_total, routes=NOISE_ROUTES, tolerance=0.02):
    """Input-referred density of each route in V^2/Hz from each device's output density in V/rtHz.

    spectra maps the noise1 vector names of the device totals (onoise_ and the device key) to
    their densities. Each route is referred to the input by the gain onoise / inoise at every
    frequency, and the devices must add up to the output total at every frequency."""
    output_total = np.asarray(output_total, dtype=float)
    input_total = np.asarray(input_total, dtype=float)
    if np.any(input_total <= 0) or np.any(output_total <= 0):
        raise MeasureError("the total noise is not positive")
    sums = {}
    for name, density in spectra.items():
        if not name.startswith(SPECTRUM):
            raise MeasureError(f"{name} is not an output noise vector")
        density = np.asarray(density, dtype=float)
        if density.shape != output_total.shape or not np.all(np.isfinite(density)):
            raise MeasureError(f"{name}: spectrum does not match the total")
        route = noise_route(device_instance(name[len(SPECTRUM):]), routes)
        sums[route] = sums.get(route, 0.0) + density ** 2
    if not sums:
        raise MeasureError("no device spectra")
    added = np.sqrt(sum(sums.values()))
    if np.max(np.abs(added / output_total - 1)) > tolerance:
        raise MeasureError("the device spectra do not add up to the total at every frequency")
    gain = (output_total / input_total) ** 2
    return {route: power / gain for route, power in sums.items()}


def band_rms(frequency, density, low, high):
    """Root of a density integrated from low to high, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("frequency must be positive and rising")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError("the band leaves the spectrum")
    inside = (frequency > low) & (frequency < high)
    log_edges = np.log([low, high])
    log_points = np.concatenate(([log_edges[0]], np.log(frequency[inside]), [log_edges[1]]))
    values = np.interp(log_points, np.log(frequency), density * frequency)
    return math.sqrt(float(np.trapezoid(values, log_points)))
