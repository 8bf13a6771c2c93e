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


# a device whose noise reaches the output through the dac's steered current (the bias generator,
# its amplifier, the dac's reference, tail and all that sets their current) is on the reference
# route. the dac's constant pmos sources add their noise at the virtual grounds whatever the
# decision, so they are additive with the rest of the loop. the first matching pattern wins, and
# every pattern must take at least one device of a print
NOISE_ROUTES = [
    ("additive", "xdac.xp[pn][0-9]"),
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

# the tie resistors exist only where the netlist holds the cell's extraction
EXTRACTION_TIES = {"xsabnet": "sabnet", "xamp": "amp", "xcmfb": "cmfb"}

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


def route_entry(instance, routes=NOISE_ROUTES):
    """The route and pattern of the first entry of a table that matches an instance."""
    import fnmatch

    entry = next(((group, pattern) for group, pattern in routes
                  if fnmatch.fnmatchcase(instance, pattern)), None)
    if entry is None:
        raise MeasureError(f"device {instance} is in no noise route")
    return entry


def noise_route(instance, routes=NOISE_ROUTES):
    return route_entry(instance, routes)[0]


def extracted_cells(netlist):
    """Cells whose extraction a netlist holds, from the line '* CELL, extracted ...' above each."""
    return set(re.findall(r"(?m)^\* (\S+), extracted\b", "\n".join(read_lines(netlist))))


def required_patterns(netlist, routes=NOISE_ROUTES):
    """The patterns of a table that a print of this netlist must match, less the ties of cells
    that it holds as schematics."""
    extracted = extracted_cells(netlist)
    return [pattern for _, pattern in routes
            if pattern not in EXTRACTION_TIES or EXTRACTION_TIES[pattern] in extracted]


def check_patterns(taken, routes=NOISE_ROUTES, required=None):
    """Fail on a required pattern that is not among the patterns taken as first match, as a stale
    or shadowed entry is. Without a list, every pattern of the table is required."""
    required = [pattern for _, pattern in routes] if required is None else required
    for pattern in required:
        if pattern not in taken:
            raise MeasureError(f"the noise route pattern {pattern} matches no device")


def device_totals(values):
    """Each device's total, dropping its parts (a part's name is its device's name and a suffix)."""
    names = [name for name in values if name != TOTAL]
    totals = {}
    for name in device_names(names):
        instance = device_instance(name[len(TOTAL) + 1:])
        totals[instance] = math.hypot(totals.get(instance, 0.0), values[name])
    return totals


def noise_routes(values, routes=NOISE_ROUTES, tolerance=0.02, required=None):
    """Root-sum-square noise of each route; fails on a device in no route, a required pattern
    that matches no device or totals that disagree."""
    sums = {}
    taken = set()
    for instance, value in device_totals(values).items():
        route, pattern = route_entry(instance, routes)
        sums[route] = sums.get(route, 0.0) + value ** 2
        taken.add(pattern)
    check_patterns(taken, routes, required)

    total = values[TOTAL]
    if total <= 0 or abs(math.sqrt(sum(sums.values())) / total - 1) > tolerance:
        raise MeasureError("the devices do not add up to the total noise")
    return {route: math.sqrt(power) for route, power in sums.items()}


def read_saturation(path):
    """Each device's drain-source and saturation voltage, lines 'device vds vdss' from an echo."""
    margins = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            device, vds, vdss = fields[0], float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: not a line 'device vds vdss'") from None
        if not (math.isfinite(vds) and math.isfinite(vdss)):
            raise MeasureError(f"{path}:{number}: not a finite voltage")
        if device in margins:
            raise MeasureError(f"{path}:{number}: {device} listed twice")
        # the kit's inner device of an instance xcell.xdevice is n.xcell.xdevice.nsg13_lv_...
        parts = device.split(".")
        name = ".".join(parts[1:-1]) if len(parts) > 2 and parts[0] == "n" else device
        margins[name] = (vds, vdss)
    if not margins:
        raise MeasureError(f"{path}: no device listed")
    return margins


def read_fullscale(path):
    """R1 in ohms, vref, and the DAC current of each (level, decision) from lines 'r1 volts amps',
    'vref volts' and 'level decision i_xp i_xn'; both decisions are required at every level."""
    resistance = reference = None
    currents = {}
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "r1" and len(fields) == 3:
                volts, amps = float(fields[1]), float(fields[2])
                values = [volts, amps]
            elif fields[0] == "vref" and len(fields) == 2:
                values = [float(fields[1])]
            elif len(fields) == 4 and fields[1] in ("high", "low"):
                values = [float(fields[0]), float(fields[2]), float(fields[3])]
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a line 'r1 volts amps', 'vref volts' "
                               "or 'level decision i_xp i_xn'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")

        if fields[0] == "r1":
            if resistance is not None:
                raise MeasureError(f"{path}:{number}: r1 given twice")
            if volts <= 0 or amps <= 0:
                raise MeasureError(f"{path}:{number}: r1 needs a positive voltage and current")
            resistance = volts / amps
        elif fields[0] == "vref":
            if reference is not None:
                raise MeasureError(f"{path}:{number}: vref given twice")
            if values[0] <= 0:
                raise MeasureError(f"{path}:{number}: vref is not positive")
            reference = values[0]
        else:
            level, current_xp, current_xn = values
            key = (round(level, 6), fields[1])
            if key in currents:
                raise MeasureError(f"{path}:{number}: level {level:g} V, decision {fields[1]} given twice")
            # the steered tail leaves the side the decision selects, so that side's source gives current
            currents[key] = current_xn - current_xp if fields[1] == "high" else current_xp - current_xn

    if resistance is None or reference is None:
        raise MeasureError(f"{path}: no {'r1' if resistance is None else 'vref'} line")
    if not currents:
        raise MeasureError(f"{path}: no state listed")
    for level, decision in currents:
        other = "low" if decision == "high" else "high"
        if (level, other) not in currents:
            raise MeasureError(f"{path}: level {level:g} V has no decision {other}")
    return resistance, reference, currents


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


def noise_route_spectra(spectra, output_total, input_total, routes=NOISE_ROUTES, tolerance=0.02,
                        required=None):
    """Input-referred density of each route in V^2/Hz from each device's output density in V/rtHz.

    spectra maps the noise1 vector names of the device totals (onoise_ and the device key) to
    their densities. Each route is referred to the input by the gain onoise / inoise at every
    frequency, and the devices must add up to the output total at every frequency. Every
    required pattern must match a device, as in noise_routes."""
    output_total = np.asarray(output_total, dtype=float)
    input_total = np.asarray(input_total, dtype=float)
    if np.any(input_total <= 0) or np.any(output_total <= 0):
        raise MeasureError("the total noise is not positive")
    sums = {}
    taken = set()
    for name, density in spectra.items():
        if not name.startswith(SPECTRUM):
            raise MeasureError(f"{name} is not an output noise vector")
        density = np.asarray(density, dtype=float)
        if density.shape != output_total.shape or not np.all(np.isfinite(density)):
            raise MeasureError(f"{name}: spectrum does not match the total")
        route, pattern = route_entry(device_instance(name[len(SPECTRUM):]), routes)
        sums[route] = sums.get(route, 0.0) + density ** 2
        taken.add(pattern)
    if not sums:
        raise MeasureError("no device spectra")
    check_patterns(taken, routes, required)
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


# ngspice carries on after most of these, so a log that holds one voids the run
LOG_FAILURES = re.compile(r"(?i)\berror\b|timestep too small|transient op|matrix is singular|"
                          r"no convergence|iteration limit|aborted|failed")
STEPPING = re.compile(r"(?i)\b(gmin|source) stepping (failed|completed)")
NEW_OPERATING_POINT = re.compile(r"(?i)starting (dynamic|spice3) gmin stepping")

# a first newton iteration that converges prints no note, so the analysis output is the sign
OPERATING_POINT_REACHED = re.compile(r"(?i)stepping completed|initial transient solution|"
                                     r"no\. of data rows")


def log_failure(text):
    """First failure in an ngspice log, or None.

    A singular matrix on the way to an operating point is only a warning, since ngspice goes on
    to gmin and then source stepping. A stepping stage that failed is forgiven when a later stage
    of the same operating point completed, and is the failure when none did."""
    pending = None
    # ngspice's progress output can run several notes into one line
    for line in re.split(r"\n|(?=\b(?:Note|Warning|Error):)", text):
        if pending and NEW_OPERATING_POINT.search(line):
            return pending
        stepping = STEPPING.search(line)
        if stepping:
            if stepping.group(2).lower() == "completed":
                pending = None
            elif pending is None:
                pending = stepping.group(0)
            continue
        failure = LOG_FAILURES.search(line)
        if failure:
            return failure.group(0)
    return pending
