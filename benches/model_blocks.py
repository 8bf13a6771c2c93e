import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np
from scipy import optimize

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TEMPLATES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model")
PERIOD = 20e-9
FIRST_EDGE = 2e-9
SOURCE_RESISTANCE = 50.0
VIRTUAL_GROUND = 0.35
OVERDRIVES = (0.001, 0.01, 0.1)
WARMUP_OVERDRIVE = 0.25
NOISE_LOW = 10.0
NOISE_BAND = 500e3
NOISE_TOP = 25e6
NOISE_AGREEMENT = 0.03


# simulator

class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.seconds = {}
        os.makedirs(folder, exist_ok=True)
        self.write_spiceinit()

    def write_spiceinit(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasureError("PDK_ROOT is not set")
        source = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        try:
            with open(source) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"{source}: {error.strerror}") from error
        text = text.replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(text + "\nset num_threads=1\nset ng_nomodcheck\nset numdgt=12\n")

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, template, name=None, **values):
        name = name or template
        with open(os.path.join(TEMPLATES, template + ".sp")) as handle:
            text = handle.read()
        values = dict(values, header=self.header, netlist=self.netlist)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@\w+@", text)
        if left:
            raise MeasureError(f"{template}.sp: {left[0]} is not filled in")
        deck = self.path(name + ".sp")
        with open(deck, "w") as handle:
            handle.write(text)

        start = time.monotonic()
        with open(self.path(name + ".log"), "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                        stdout=log, stderr=subprocess.STDOUT)
            except OSError as error:
                raise MeasureError(f"ngspice: {error.strerror}") from error
        self.seconds[name] = self.seconds.get(name, 0.0) + time.monotonic() - start
        with open(self.path(name + ".log")) as log:
            text = log.read()
        failure = measure.log_failure(text)
        if result.returncode != 0 or failure:
            reason = failure or f"exit status {result.returncode}"
            raise MeasureError(f"{name}: ngspice reports '{reason}', see {name}.log")


def read_values(path, names):
    """Values of a 'print' of a few vectors, lines 'name = value'."""
    lines = [line for line in measure.read_lines(path) if line.strip()]
    values = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: not a 'name = value' line") from None
        if not equals or not math.isfinite(number):
            raise MeasureError(f"{path}: not a 'name = value' line")
        values[name.strip()] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {missing[0]}")
    return values


def read_complex(path, count):
    """Frequency and count complex vectors from a wrdata file with a single scale."""
    data = measure.read_columns(path, 1 + 2 * count)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


# waveforms

def crossing(time, value, level, start, stop, direction=0, last=False):
    """First (or last) time in [start, stop] where value crosses level; direction +1 rising,
    -1 falling."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(value, dtype=float) - level
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasureError("the window holds no waveform")
    for index in (inside[-2::-1] if last else inside[:-1]):
        a, b = shifted[index], shifted[index + 1]
        rising = a < 0 <= b
        falling = a > 0 >= b
        if (direction >= 0 and rising) or (direction <= 0 and falling):
            return float(time[index] + (time[index + 1] - time[index]) * a / (a - b))
    raise MeasureError(f"no crossing of {level:g} between {start:g} and {stop:g} s")


def clock_to_dac_delays(time, clock, current, edges, clock_level, window=4.5e-9, least=5e-6):
    """Delay from each rising clock crossing to the DAC current crossing half way to its new level
    for the last time."""
    delays = []
    for edge in edges:
        clock_at = crossing(time, clock, clock_level, edge - 0.5e-9, edge + 1e-9, +1)
        before = float(np.interp(clock_at, time, current))
        after = float(np.interp(clock_at + window, time, current))
        if abs(after - before) < least:
            raise MeasureError(f"the DAC current does not switch after the edge at {edge:g} s")
        half = (before + after) / 2
        direction = 1 if after > before else -1
        # the last crossing, because the switch's charge injection can reach half way a few
        # tens of picoseconds before the current turns
        delays.append(crossing(time, current, half, clock_at, clock_at + window, direction,
                               last=True) - clock_at)
    return np.array(delays)


def comparator_threshold(differential, decisions):
    """Polarity and offset from inputs sampled before each edge and the decisions that followed."""
    differential = np.asarray(differential, dtype=float)
    decisions = np.asarray(decisions)
    if differential.size != decisions.size or differential.size < 4:
        raise MeasureError("too few decisions")
    if not np.all(np.isin(decisions, (-1, 1))):
        raise MeasureError("a decision is -1 or +1")
    high = differential[decisions > 0]
    low = differential[decisions < 0]
    if high.size == 0 or low.size == 0:
        raise MeasureError("the ramp does not cross the comparator's threshold")
    polarity = 1 if high.mean() > low.mean() else -1
    if polarity > 0:
        inner, outer = low.max(), high.min()
    else:
        inner, outer = high.max(), low.min()
    return polarity, float((inner + outer) / 2), float(outer - inner)


# amplifier response

def response_model(frequency, gain, poles, zeros):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 + s / (2 * np.pi * zero))
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


def unity_crossing(frequency, response):
    """Highest falling unity crossing, interpolated in log frequency and dB, with its phase."""
    magnitude = np.abs(response)
    falling = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if falling.size == 0:
        raise MeasureError("the response has no falling unity crossing")
    index = falling[-1]
    db = 20 * np.log10(magnitude[index:index + 2])
    share = db[0] / (db[0] - db[1])
    phase = np.degrees(np.unwrap(np.angle(response)))[index:index + 2]
    log_frequency = np.log10(frequency[index:index + 2])
    return (float(10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))),
            float(phase[0] + share * (phase[1] - phase[0])))


def response_sign(response):
    angle = math.degrees(abs(np.angle(response[0])))
    if angle < 30:
        return 1
    if angle > 150:
        return -1
    raise MeasureError(f"the response starts at {angle:.1f} deg, neither in phase nor inverted")


def fit_error(frequency, response, fit):
    """Unity crossing ratio less one and phase difference in degrees there, fit against response."""
    measured, measured_phase = unity_crossing(frequency, response)
    model = response_model(frequency, fit["dc_gain"], fit["poles_hz"], fit["zeros_hz"])
    fitted, fitted_phase = unity_crossing(frequency, model)
    phase = (fitted_phase - measured_phase + 180) % 360 - 180
    return fitted / measured - 1, phase


def rational_fit(frequency, response, poles_count, zeros_count, scale, iterations=30):
    """Sanathanan-Koerner fit of N(x) / D(x), x = s / scale, D(0) = 1; real roots or None."""
    x = 2j * np.pi * frequency / scale
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        columns = [x ** k for k in range(zeros_count + 1)]
        columns += [-response * x ** k for k in range(1, poles_count + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        stacked = np.vstack((matrix.real, matrix.imag))
        solution = np.linalg.lstsq(stacked, np.concatenate((target.real, target.imag)),
                                   rcond=None)[0]
        numerator = solution[:zeros_count + 1]
        denominator = np.concatenate(([1.0], solution[zeros_count + 1:]))
        weight = 1 / np.abs(response * np.polyval(denominator[::-1], x))
    zeros = np.roots(numerator[::-1]) if zeros_count else np.array([])
    poles = np.roots(denominator[::-1])
    roots = np.concatenate((zeros, poles))
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)) or np.any(poles.real >= 0):
        return None
    to_hz = scale / (2 * np.pi)
    return (float(numerator[0]), sorted(float(-root.real * to_hz) for root in poles),
            sorted((float(-root.real * to_hz) for root in zeros), key=abs))


def fit_response(frequency, response, shapes=((2, 0), (2, 1), (3, 1), (3, 2), (4, 2), (5, 3)),
                 top=3.0, crossing_tolerance=0.01, phase_tolerance=2.0, worst_tolerance=(1.0, 5.0)):
    """Least-squares fit of gain, poles and zeros to a complex response, fewest terms that pass.

    Each shape starts from a linearised rational fit and is refined on the log of the complex
    ratio, so magnitude in nepers and phase in radians weigh alike; the first shape that puts
    the unity crossing within 1 % and its phase within 2 degrees of the measurement, and stays
    within 1 dB and 5 degrees up to three times the crossing, is taken."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    sign = response_sign(response)
    crossing_at, _ = unity_crossing(frequency, response)
    used = frequency <= top * crossing_at
    f, h = frequency[used], response[used]
    # the decade about the crossing weighs five times, since the loop lives there
    emphasis = np.where(np.abs(np.log10(f / crossing_at)) <= 0.5, 5.0, 1.0)

    def unpack(shape, vector):
        poles_count = shape[0]
        poles = list(10 ** vector[1:1 + poles_count])
        zeros = [1 / (2 * math.pi * tau) for tau in vector[1 + poles_count:] / 1e9]
        return sign * math.exp(vector[0]), poles, zeros

    def residual(vector, shape):
        gain, poles, zeros = unpack(shape, vector)
        if any(not math.isfinite(zero) for zero in zeros):
            return np.full(2 * f.size, 1e3)
        ratio = np.log(response_model(f, gain, poles, zeros) / h) * emphasis
        return np.concatenate((ratio.real, ratio.imag))

    tried = []
    for shape in shapes:
        start = rational_fit(f, h, shape[0], shape[1], 2 * np.pi * crossing_at)
        if start is None or start[0] * sign <= 0:
            tried.append((shape, "complex or unstable roots"))
            continue
        gain, poles, zeros = start
        vector = np.concatenate(([math.log(abs(gain))], np.log10(poles),
                                 [1e9 / (2 * math.pi * zero) for zero in zeros]))
        result = optimize.least_squares(residual, vector, args=(shape,), method="lm",
                                        max_nfev=4000, xtol=1e-12, ftol=1e-12)
        gain, poles, zeros = unpack(shape, result.x)
        if any(not math.isfinite(zero) for zero in zeros):
            tried.append((shape, "a zero ran off"))
            continue
        fit = {"dc_gain": gain, "poles_hz": sorted(poles), "zeros_hz": sorted(zeros, key=abs)}
        try:
            crossing_error, phase_error = fit_error(frequency, response, fit)
        except MeasureError as error:
            tried.append((shape, str(error)))
            continue
        ratio = np.log(response_model(f, gain, poles, zeros) / h)
        worst_db = float(np.max(np.abs(ratio.real)) * 20 / math.log(10))
        worst_deg = float(np.degrees(np.max(np.abs(ratio.imag))))
        tried.append((shape, f"{100 * crossing_error:+.2f} %, {phase_error:+.2f} deg at the "
                             f"crossing, {worst_db:.2f} dB and {worst_deg:.1f} deg at worst"))
        if (abs(crossing_error) <= crossing_tolerance and abs(phase_error) <= phase_tolerance
                and worst_db <= worst_tolerance[0] and worst_deg <= worst_tolerance[1]):
            fit.update(ugf_hz=crossing_at, fit_crossing_error=crossing_error,
                       fit_phase_error_deg=phase_error)
            return fit
    detail = ", ".join(f"{p} poles {z} zeros: {text}" for (p, z), text in tried)
    raise MeasureError(f"no fit reproduces the unity crossing ({detail})")


def first_order_pole(frequency, response):
    """-3 dB frequency of a low-pass response relative to its lowest frequency."""
    magnitude = np.abs(response) / abs(response[0])
    return math.exp(crossing(np.log(frequency), np.log(magnitude), math.log(1 / math.sqrt(2)),
                             math.log(frequency[0]), math.log(frequency[-1]), -1))


def sampled_noise(frequency, density, integration):
    """Root of an input density in V/rtHz weighted by the integrator's sinc squared."""
    frequency = np.asarray(frequency, dtype=float)
    weight = np.sinc(frequency * integration) ** 2
    power = density ** 2 * weight * frequency
    return math.sqrt(float(np.trapezoid(power, np.log(frequency))))


# block simulations

def network_values(frequency, currents):
    """Network elements from the currents into each held pin with xp driven by 1 V.

    currents holds, in order, the current of the source driving xp and the currents into the held
    xn, vinp, vinn, op and on, at 100 Hz to 1 MHz a decade apart."""
    driven, held_xn, held_inp, held_inn, held_op, held_on = currents
    if frequency.size != 5:
        raise MeasureError("network_ac.txt: expected 100 Hz to 1 MHz, one point a decade")
    omega = 2 * np.pi * frequency
    low, high = 0, frequency.size - 1

    into_ground = -driven - held_xn - held_inp - held_inn - held_op - held_on
    # xp to xn counts twice to ground for a differential signal
    differential = into_ground + 2 * held_xn
    branch = 1 / held_op[high]
    values = {
        "r1_ohm": float(1 / held_inp[low].real),
        "r2_ohm": float(branch.real),
        "rcm_ohm": float(1 / differential[low].real),
        "c1_f": float(held_on[high].imag / omega[high]),
        "c2_f": float(-1 / (omega[high] * branch.imag)),
        "cx_f": float(differential[high].imag / omega[high]),
        "r_source_ohm": SOURCE_RESISTANCE,
    }
    for key in ("r1_ohm", "r2_ohm", "rcm_ohm", "c1_f", "c2_f"):
        if not values[key] > 0:
            raise MeasureError(f"network {key} is not positive")
    if values["cx_f"] < -1e-15:
        raise MeasureError("the virtual ground has a negative capacitance to ground")
    values["cx_f"] = max(values["cx_f"], 0.0)
    return values


def network(simulator):
    simulator.run("network", vg=VIRTUAL_GROUND, vo=simulator.output_cm)
    frequency, currents = read_complex(simulator.path("network_ac.txt"), 6)
    return network_values(frequency, currents)


def amplifier(simulator):
    simulator.run("amp")
    levels = read_values(simulator.path("amp_op.txt"), ("v(op)", "v(on)", "v(xp)", "v(xn)"))
    simulator.output_cm = (levels["v(op)"] + levels["v(on)"]) / 2
    frequency, (response,) = read_complex(simulator.path("amp_ac.txt"), 1)
    return fit_response(frequency, response)


def blocks(simulator, vdd):
    simulator.run("blocks", vg=VIRTUAL_GROUND, vo=f"{simulator.output_cm:.6f}", vdd=vdd)
    data = measure.read_columns(simulator.path("blocks_dc.txt"), 5)
    if data.shape[0] != 2 or data[0, 0] != 0 or data[1, 0] <= 0:
        raise MeasureError("blocks_dc.txt: expected the decision low, then high")
    (_, sp_low, sn_low, xp_low, xn_low), (_, sp_high, sn_high, xp_high, xn_high) = data
    current_high = xp_high - xn_high
    current_low = xp_low - xn_low
    if abs(current_high) < 1e-6 or abs(current_low + current_high) > 0.05 * abs(current_high):
        raise MeasureError("the DAC current does not reverse with the decision")
    step = ((sp_high - sn_high) - (sp_low - sn_low)) / 2

    frequency, (summing,) = read_complex(simulator.path("summing_ac.txt"), 1)
    return {
        "dac_current": float(current_high),
        "eld_step": float(step),
        "vs_high": float(sp_high - sn_high),
        "summing_gain": float(abs(summing[0])),
        "summing_pole": first_order_pole(frequency, summing),
    }


def ramp(center, span, count, settle, output_cm):
    """PWL points of op and on for a differential ramp from center - span/2 over count cycles."""
    start = FIRST_EDGE + settle * PERIOD - 5e-9
    stop = FIRST_EDGE + (settle + count) * PERIOD
    points = ((0.0, center - span / 2), (start, center - span / 2), (stop, center + span / 2))
    return [" ".join(f"{t:.6g} {output_cm + sign * value / 2:.9f}" for t, value in points)
            for sign in (1, -1)], stop


def comparator(simulator, vdd, dc, span=0.003, count=30, settle=2):
    gain = dc["summing_gain"]
    (drive_p, drive_n), stop = ramp(-dc["vs_high"] / gain, span / gain, count, settle,
                                    simulator.output_cm)
    simulator.run("comparator", ramp_p=drive_p, ramp_n=drive_n, stop=f"{stop + 16e-9:.6g}")
    data = measure.read_columns(simulator.path("comparator_tran.txt"), 10)
    time, clock, sp, sn, decision, gclk, om, op, om1, op1 = data.T
    edges = FIRST_EDGE + PERIOD * np.arange(settle, settle + count + 1)
    if edges[-1] + 15e-9 > time[-1]:
        raise MeasureError("comparator_tran.txt ends before the last decision")
    differential = np.interp(edges - 0.3e-9, time, sp - sn)
    decisions = np.where(np.interp(edges + 15e-9, time, decision) > vdd / 2, 1, -1)
    polarity, offset, gap = comparator_threshold(differential, decisions)

    # integration ends once the strongarm outputs have fallen by about a pmos threshold
    integration, levels = [], []
    for edge in edges:
        start = crossing(time, gclk, vdd / 2, edge - 0.2e-9, edge + 1e-9, +1)
        common = (om + op) / 2
        precharge = float(np.interp(start, time, common))
        end = crossing(time, common, precharge - 0.3, start, start + 3e-9, -1)
        integration.append(end - start)
        levels.append(float(np.interp((start + end) / 2, time, (om1 + op1) / 2)))
    input_cm = float(np.mean(np.interp(edges - 0.3e-9, time, (sp + sn) / 2)))
    return {"polarity": polarity, "offset": offset, "resolution": gap,
            "integration": float(np.median(integration)), "level": float(np.median(levels)),
            "input_cm": input_cm}


def strongarm_devices(netlist):
    """The comparator's tail and input pair lines, from the netlist under simulation."""
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt comparator .*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise MeasureError(f"{netlist}: no comparator")
    lines = {}
    for line in body.group(0).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in ("xtail", "xip", "xin"):
            lines[words[0].lower()] = " ".join(words)
    if len(lines) != 3:
        raise MeasureError(f"{netlist}: the comparator's tail and input pair are not all there")
    return "\n".join(lines[name] for name in ("xtail", "xip", "xin"))


def comparator_noise(simulator, state):
    # ngspice has no periodic noise analysis and its devices are silent in transient, so the
    # estimate takes .noise of the tail and input pair at the mid-integration operating point and
    # weights the input-referred density by the sinc squared of the integration time taken from
    # the ramp, which is a noise bandwidth of 1 / (2 T_int) for white noise.
    # the integration is taken to end once the strongarm outputs have fallen by 0.3 V, about a
    # pmos threshold. the cross-coupled pairs, the latch, kT/C of the integrating nodes and flicker
    # noise below 1 kHz (which the loop shapes like a slow offset) are left out
    simulator.run("comparator_noise", devices=strongarm_devices(simulator.netlist),
                  input_cm=f"{state['input_cm']:.6f}", level=f"{state['level']:.6f}")
    data = measure.read_columns(simulator.path("comparator_noise.txt"), 2)
    frequency, density = data.T
    return sampled_noise(frequency, density, state["integration"])


def delay_drive(targets, states, gain, step, constant, output_cm):
    """PWL points of the stand-in so that each edge sees its target, given the eld state before it."""
    values = [(target - constant - step * state) / gain for target, state in zip(targets, states)]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = FIRST_EDGE + (index - 1) * PERIOD + 5e-9
        points += [(change, values[index - 1]), (change + 0.1e-9, values[index])]
    return [" ".join(f"{t:.6g} {output_cm + sign * value / 2:.9f}" for t, value in points)
            for sign in (1, -1)], values


def delay_run_accepted(overdrive, decided, groups, wanted, warmup):
    """Every measured edge within 10 % of its overdrive, and every decision from the last warm-up
    edge on as intended; the earlier warm-up decisions may still be out of step."""
    measured = slice(warmup, len(groups))
    if len(overdrive) != len(groups) or len(decided) != len(groups):
        raise MeasureError("the delay run does not hold every edge")
    within = np.abs(np.asarray(overdrive)[measured] / np.array(groups[measured]) - 1) < 0.1
    return bool(np.all(within) and np.all(np.asarray(decided)[warmup - 1:] ==
                                          np.asarray(wanted)[warmup - 1:]))


def loop_delay(simulator, vdd, dc, offset, polarity, virtual_ground, warmup=3, repeat=4,
               attempts=4, step_size="20p"):
    # each overdrive takes a falling and a rising edge in turn, so what still settles in the
    # stand-in network falls on every overdrive alike.
    # the first decision after the operating point can go either way, and a wrong one leaves
    # every later eld state opposite to the one the drive cancels. the warm-up edges are wider
    # than twice the eld step through the stand-in (about 60 mV at worst), so they pull the
    # decisions back in step. they stay out of the fit, where the eld input is no longer linear
    groups = [WARMUP_OVERDRIVE] * warmup + [od for _ in range(repeat // 2)
                                          for od in reversed(OVERDRIVES) for _ in range(2)]
    count = len(groups)
    signs = np.array([1 if n % 2 == 0 else -1 for n in range(count)])
    targets = offset + signs * np.array(groups)
    wanted = polarity * signs
    states = np.concatenate(([-wanted[0]], wanted[:-1]))
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    measured = slice(warmup, count)

    # the eld current also drops across the 300 ohm stand-in, so the first guess of its step is
    # larger than at the held outputs; a short first run and every later one refit gain, step
    # and constant to what the comparator saw
    gain, step, constant = dc["summing_gain"], 1.16 * dc["eld_step"], 0.0
    rows = []
    for attempt in range(attempts):
        calibration = attempt == 0
        last = warmup + 2 * len(OVERDRIVES) if calibration else count
        drives, values = delay_drive(targets, states, gain, step, constant, simulator.output_cm)
        name = "delay_calibration" if calibration else f"delay_{attempt}"
        simulator.run("delay", name=name, drive_p=drives[0], drive_n=drives[1],
                      step=step_size, stop=f"{edges[last - 1] + 6e-9:.6g}",
                      wrdata=name + ".txt", vx=f"{virtual_ground:.6f}")
        time, clock, sp, sn, current = measure.read_columns(simulator.path(name + ".txt"), 5).T
        seen = np.interp(edges[:last] - 0.3e-9, time, sp - sn)
        # d high steers the DAC current into xp to the sign of the measured current_a
        decided = np.where(np.sign(np.interp(edges[:last] + 4.5e-9, time, current)) ==
                           np.sign(dc["dac_current"]), 1, -1)
        for n in range(warmup, last):
            rows.append((values[n], decided[n - 1], seen[n]))
        overdrive = np.abs(seen - offset)
        if not calibration and delay_run_accepted(overdrive, decided, groups, wanted, warmup):
            break
        matrix = np.array([row[:2] + (1.0,) for row in rows])
        gain, step, constant = np.linalg.lstsq(matrix, np.array([row[2] for row in rows]),
                                               rcond=None)[0]
    else:
        raise MeasureError("the overdrive at the comparator missed its target in every run")

    delays = clock_to_dac_delays(time, clock, current, edges[measured], vdd / 2)
    pairs, worst = [], {}
    chosen_groups = np.array(groups[measured])
    for overdrive_value in OVERDRIVES:
        chosen = chosen_groups == overdrive_value
        pairs.append([overdrive_value, float(delays[chosen].mean())])
        worst[overdrive_value] = float(delays[chosen].max())
    return pairs, worst, overdrive[measured], attempt


def noise_spectra(simulator, chunk=100):
    simulator.run("noise", name="noise_names", points=1, start="1k", stop="10k",
                  writes="display > noise_names.txt")
    names = measure.read_vector_names(simulator.path("noise_names.txt"))
    devices = measure.device_names([name for name in names if name.startswith(measure.SPECTRUM)
                                    and name != "onoise_spectrum"])
    groups = [devices[index:index + chunk] for index in range(0, len(devices), chunk)]
    writes = ["wrdata noise_total.txt onoise_spectrum inoise_spectrum"]
    writes += [f"wrdata noise_devices_{index}.txt " + " ".join(group)
               for index, group in enumerate(groups)]
    # a second run over the band gives ngspice's own in-band route figures, as the noise bench does
    writes += ["noise v(op,on) vdiff dec 200 10 500k 1", "setplot noise4",
               "print all > noise_band.txt"]
    simulator.run("noise", name="noise_spectra", points=50, start="10", stop="26meg",
                  writes="\n".join(writes))

    frequency, output_total, input_total = measure.read_columns(
        simulator.path("noise_total.txt"), 3).T
    spectra = {}
    for index, group in enumerate(groups):
        data = measure.read_columns(simulator.path(f"noise_devices_{index}.txt"), 1 + len(group))
        if not np.array_equal(data[:, 0], frequency):
            raise MeasureError(f"noise_devices_{index}.txt: frequencies differ from the total")
        spectra.update(zip(group, data[:, 1:].T))
    required = measure.required_patterns(simulator.netlist)
    routes = measure.noise_route_spectra(spectra, output_total, input_total, required=required)
    additive = routes.get("additive")
    reference = routes.get("reference")
    if additive is None or reference is None:
        raise MeasureError("a noise route has no device")

    # end the grid exactly at fs/2, interpolated in log frequency and log density
    keep = frequency < NOISE_TOP * (1 - 1e-9)
    if frequency[0] != NOISE_LOW or frequency[-1] < NOISE_TOP or not keep.any():
        raise MeasureError("noise_total.txt does not span 10 Hz to 25 MHz")

    def trimmed(density):
        top = math.exp(np.interp(math.log(NOISE_TOP), np.log(frequency), np.log(density)))
        return np.append(density[keep], top)

    grid = np.append(frequency[keep], NOISE_TOP)
    band = measure.noise_routes(measure.read_noise_contributions(simulator.path("noise_band.txt")),
                                required=required)
    for route, density in (("additive", additive), ("reference", reference)):
        spectrum = measure.band_rms(frequency, density, NOISE_LOW, NOISE_BAND)
        if abs(spectrum / band.get(route, math.nan) - 1) > NOISE_AGREEMENT:
            raise MeasureError(f"the {route} spectrum gives {spectrum * 1e6:.2f} uV in band "
                               f"against {band.get(route, math.nan) * 1e6:.2f} uV from ngspice")
    return {
        "frequency_hz": grid, "additive_v2_hz": trimmed(additive),
        "reference_v2_hz": trimmed(reference),
        "band": {"additive": measure.band_rms(frequency, additive, NOISE_LOW, NOISE_BAND),
                 "reference": measure.band_rms(frequency, reference, NOISE_LOW, NOISE_BAND)},
        "ngspice_band": {route: band.get(route, 0.0) for route in ("additive", "reference")},
    }


# parameter file

def sources(netlist):
    with open(netlist) as handle:
        text = handle.read()
    drawn = {cell: bool(re.search(rf"^\* {cell}, extracted", text, re.M))
             for cell in ("amp", "cmfb", "sabnet", "eld", "comparator", "dac", "bias", "biasamp")}

    def name(cell):
        return "extracted" if drawn[cell] else "schematic"

    core = all(drawn[cell] for cell in ("amp", "cmfb", "sabnet"))
    rest = any(drawn[cell] for cell in ("eld", "comparator", "dac", "bias", "biasamp"))
    if core and not rest:
        noise = "extracted core, schematic elsewhere"
    elif core:
        noise = "extracted"
    else:
        noise = "schematic core" + (", extracted elsewhere" if rest else ", schematic elsewhere")
    return {"amp": name("amp"), "network": name("sabnet"), "dac": name("dac"), "eld": name("eld"),
            "comparator": name("comparator"), "noise": noise}


def extract(folder=None, header=None, netlist=None, corner=None, vdd=None, report=None):
    """Simulate the blocks at one corner and return the block-parameter dictionary."""
    environment = os.environ
    folder = folder or environment.get("SIGNOFF_DIR")
    header = header or environment.get("SIGNOFF_HEADER")
    netlist = netlist or environment.get("SIGNOFF_NETLIST")
    corner = corner or environment.get("SIGNOFF_CORNER")
    try:
        vdd = float(vdd if vdd is not None else environment.get("SIGNOFF_VDD", "nan"))
        vicm = float(environment.get("SIGNOFF_VICM", "nan"))
    except ValueError:
        vdd = vicm = math.nan
    if not all((folder, header, netlist, corner)) or not math.isfinite(vdd + vicm):
        raise MeasureError("SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _VDD and _VICM must be set")
    report = report if report is not None else {}

    simulator = Simulator(folder, header, netlist)
    amp = amplifier(simulator)
    net = network(simulator)
    dc = blocks(simulator, vdd)
    state = comparator(simulator, vdd, dc)
    noise_rms = comparator_noise(simulator, state)
    virtual_ground = vicm * net["rcm_ohm"] / (net["r1_ohm"] + net["rcm_ohm"])
    pairs, worst, overdrives, runs = loop_delay(simulator, vdd, dc, state["offset"],
                                                state["polarity"], virtual_ground)
    noise = noise_spectra(simulator)

    report.update(seconds=dict(simulator.seconds), worst_delay=worst, overdrives=overdrives,
                  delay_runs=runs, comparator=state, summing_gain=dc["summing_gain"],
                  noise_band=noise["band"], ngspice_band=noise["ngspice_band"],
                  fit_error=(amp["fit_crossing_error"], amp["fit_phase_error_deg"]))
    return {
        "corner": corner,
        "source": sources(netlist),
        "network": net,
        "amp": {key: amp[key] for key in ("dc_gain", "poles_hz", "zeros_hz", "ugf_hz")},
        "summing": {"pole_hz": dc["summing_pole"]},
        "comparator": {"offset_v": state["offset"], "noise_rms_v": noise_rms,
                       "polarity": state["polarity"]},
        "dac": {"current_a": dc["dac_current"], "delay_s": pairs},
        "eld": {"step_v": dc["eld_step"]},
        "noise": {key: [float(value) for value in noise[key]]
                  for key in ("frequency_hz", "additive_v2_hz", "reference_v2_hz")},
    }


def write_params(folder, name):
    """Extract, write the parameter file into folder and print the block figures; returns its path."""
    report = {}
    parameters = extract(folder=folder, report=report)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=1)

    for step, seconds in report["seconds"].items():
        print(f"{step} took {seconds:.1f} s", file=sys.stderr)
    state = report["comparator"]
    print(f"comparator integration {state['integration'] * 1e12:.1f} ps, integrating nodes at "
          f"{state['level']:.3f} V, inputs at {state['input_cm']:.3f} V, threshold found within "
          f"{state['resolution'] * 1e3:.3f} mV", file=sys.stderr)
    seen = report["overdrives"] * 1e3
    print(f"delay from {report['delay_runs']} full runs after the calibration run, overdrives "
          f"seen {' '.join(f'{value:.3f}' for value in seen)} mV", file=sys.stderr)
    ngspice_band = report["ngspice_band"]
    for route, value in report["noise_band"].items():
        print(f"noise {route} in band {value * 1e6:.2f} uV from the spectrum, "
              f"{ngspice_band[route] * 1e6:.2f} uV from ngspice's sum", file=sys.stderr)

    amp = parameters["amp"]
    delay = dict((overdrive, value) for overdrive, value in parameters["dac"]["delay_s"])
    worst = report["worst_delay"]
    figures = [
        ("amp_dc_gain", amp["dc_gain"], ".1f"),
        ("amp_ugf_mhz", amp["ugf_hz"] / 1e6, ".2f"),
        ("amp_fit_crossing_pct", report["fit_error"][0] * 100, ".3f"),
        ("amp_fit_phase_deg", report["fit_error"][1], ".3f"),
        ("summing_pole_mhz", parameters["summing"]["pole_hz"] / 1e6, ".1f"),
        ("dac_current_ua", parameters["dac"]["current_a"] * 1e6, ".3f"),
        ("eld_step_mv", parameters["eld"]["step_v"] * 1e3, ".3f"),
        ("comparator_offset_mv", parameters["comparator"]["offset_v"] * 1e3, ".3f"),
        ("comparator_noise_estimate_uvrms", parameters["comparator"]["noise_rms_v"] * 1e6, ".1f"),
        ("delay_1mv_ns", delay[0.001] * 1e9, ".4f"),
        ("delay_100mv_ns", delay[0.1] * 1e9, ".4f"),
        ("delay_1mv_worst_ns", worst[0.001] * 1e9, ".4f"),
        ("delay_spread_ps", abs(worst[0.001] - worst[0.1]) * 1e12, ".2f"),
        ("noise_additive_uvrms", report["noise_band"]["additive"] * 1e6, ".2f"),
        ("noise_reference_uvrms", report["noise_band"]["reference"] * 1e6, ".2f"),
    ]
    for figure, value, style in figures:
        print(f"{figure} = {value:{style}}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_blocks.py")
    parser.add_argument("--out", default="params.json", help="parameter file in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        write_params(folder, arguments.out)
    except MeasureError as error:
        print(f"model_blocks.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
