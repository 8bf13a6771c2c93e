import dataclasses
import math

import numpy as np
from scipy.linalg import expm

from .noise import loop_noise
from .params import PERIOD, ModelError

# inputs of the state equations, in this order
VIN, DAC, ELD = range(3)

# no node of the macro gets near this; a loop that gets there has run away
RUNAWAY_V = 100.0


@dataclasses.dataclass(frozen=True)
class StateEquations:
    """d(state)/dt = system @ state + inputs @ (vin, dac level, eld level); vod = output @ state."""
    names: tuple
    system: np.ndarray
    inputs: np.ndarray
    output: np.ndarray

    @property
    def size(self):
        return len(self.names)

    @property
    def summing(self):
        return self.size - 1


@dataclasses.dataclass(frozen=True)
class Run:
    decisions: np.ndarray
    peak_output_v: float
    runaway: bool


def amplifier_gain(params, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = params.dc_gain * np.ones_like(s)
    for zero in params.zeros_hz:
        gain = gain * (1 + s / (2 * np.pi * zero))
    for pole in params.poles_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def unity_gain_frequency(params):
    """Highest frequency at which |A| falls through 1."""
    frequency = np.geomspace(1.0, 1e13, 2001)
    above = np.abs(amplifier_gain(params, frequency)) >= 1
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if falling.size == 0:
        raise ModelError("the amplifier gain does not cross unity")
    low, high = frequency[falling[-1]], frequency[falling[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(amplifier_gain(params, middle)) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def scale_amplifier(params, unity_gain_hz):
    """The same amplifier with every pole and zero moved by one factor to a new unity crossing."""
    factor = unity_gain_hz / unity_gain_frequency(params)
    return params.replace(poles_hz=tuple(pole * factor for pole in params.poles_hz),
                          zeros_hz=tuple(zero * factor for zero in params.zeros_hz),
                          ugf_hz=unity_gain_hz)


def amplifier_sections(params):
    """A(s) as a cascade of first-order sections, rows over (vid, section states)."""
    poles = sorted((2 * math.pi * pole for pole in params.poles_hz), reverse=True)
    zeros = sorted((2 * math.pi * zero for zero in params.zeros_hz), key=abs, reverse=True)
    count = len(poles)

    # each section: dw/dt = pole (u - w), its output w, or w + (pole / zero)(u - w) with a zero
    section_input = np.zeros(count + 1)
    section_input[0] = params.dc_gain
    rate = np.zeros((count, count + 1))
    for index, pole in enumerate(poles):
        own = np.zeros(count + 1)
        own[index + 1] = 1.0
        rate[index] = pole * (section_input - own)
        if index < len(zeros):
            ratio = pole / zeros[index]
            section_input = own + ratio * (section_input - own)
        else:
            section_input = own
    return rate, section_input


def state_equations(params):
    count = len(params.poles_hz)
    names = ("virtual_ground", "zero_capacitor") + tuple(
        f"amplifier_{index + 1}" for index in range(count)) + ("summing",)
    size = len(names)
    virtual_ground, zero_capacitor, summing = 0, 1, size - 1
    amplifier = slice(2, 2 + count)

    def unit(index):
        row = np.zeros(size)
        row[index] = 1.0
        return row

    # amplifier, vod = A(s) vid with vid the virtual-ground difference
    section_rate, section_output = amplifier_sections(params)
    amplifier_rate = np.zeros((count, size))
    amplifier_rate[:, virtual_ground] = section_rate[:, 0]
    amplifier_rate[:, amplifier] = section_rate[:, 1:]
    output = np.zeros(size)
    output[virtual_ground] = section_output[0]
    output[amplifier] = section_output[1:]
    feedthrough = section_output[0]

    # zero branch, vod - v(C2) - vid across R2
    zero_current = (output - unit(zero_capacitor) - unit(virtual_ground)) / params.r2

    # virtual ground: R1 with the source, Rcm, R2, the DAC, C1 to the opposite output and cx
    input_resistance = params.r1 + params.r_source
    resistive_current = (-unit(virtual_ground) / input_resistance
                         - unit(virtual_ground) / params.rcm + zero_current)
    c1_from_output = params.c1 * (section_output[1:] @ amplifier_rate[:, :])
    ground_capacitance = params.c1 * (1 + feedthrough) + params.cx

    summing_rate = 2 * math.pi * params.summing_pole_hz

    system = np.zeros((size, size))
    inputs = np.zeros((size, 3))
    system[virtual_ground] = (resistive_current - c1_from_output) / ground_capacitance
    inputs[virtual_ground, VIN] = 1 / (input_resistance * ground_capacitance)
    inputs[virtual_ground, DAC] = params.dac_current / ground_capacitance
    system[zero_capacitor] = zero_current / params.c2
    system[amplifier] = amplifier_rate
    system[summing] = summing_rate * (output - unit(summing))
    inputs[summing, ELD] = summing_rate * params.eld_step_v
    return StateEquations(names, system, inputs, output)


def generator(equations):
    """Matrix of the state equations with the inputs as states: vin ramps at a held slope, dac and eld hold."""
    size = equations.size
    matrix = np.zeros((size + 4, size + 4))
    matrix[:size, :size] = equations.system
    matrix[:size, size:size + 3] = equations.inputs
    matrix[size + VIN, size + 3] = 1.0
    return matrix


class Switching:
    """Clock-to-DAC delay from the comparator overdrive, interpolated in log overdrive and clamped."""

    def __init__(self, params):
        self.log_overdrive = np.log(params.delay_overdrive_v)
        self.delay = np.array(params.delay_s)

    def __call__(self, overdrive):
        position = math.log(max(overdrive, 1e-30))
        return float(np.interp(position, self.log_overdrive, self.delay))


class Period:
    """Exact propagation over the two segments of a clock period, split at the DAC switching instant."""

    # segment lengths are rounded to this grid, so a delay that moves with the overdrive reuses
    # the propagators of delays met before
    GRID = 1e-15

    def __init__(self, params):
        self.equations = state_equations(params)
        self.matrix = generator(self.equations)
        self.propagators = {}

    def propagator(self, duration):
        steps = round(duration / self.GRID)
        if steps not in self.propagators:
            self.propagators[steps] = expm(self.matrix * (steps * self.GRID))
        return self.propagators[steps]

    def before_switch(self, vector, delay):
        return self.propagator(delay) @ vector

    def after_switch(self, vector, delay, length=PERIOD):
        """From the switching instant to the next edge, length after this cycle's edge."""
        return self.propagator(length - delay) @ vector


def input_samples(vin, cycles):
    """vin at every clock edge and the one after the last; a scalar is held, a short list holds its end."""
    samples = np.atleast_1d(np.asarray(vin, dtype=float))
    if samples.size == 1:
        return np.full(cycles + 1, samples[0])
    if samples.size < cycles:
        raise ModelError(f"vin holds {samples.size} samples for {cycles} cycles")
    if samples.size == cycles:
        samples = np.append(samples, samples[-1])
    return samples[:cycles + 1]


def simulate(params, vin, cycles, noise=True, seed=1, edges=None):
    """Decisions of the loop from the reset state for vin (V) sampled at each clock edge and ramped between.

    edges holds each clock edge's offset (s) from its nominal time, cycles + 1 of them; None for a
    clean clock. The comparator decides and the DAC switches a delay after each actual edge.
    """
    period = Period(params)
    switching = Switching(params)
    size = period.equations.size
    output = period.equations.output
    summing = period.equations.summing

    vin = input_samples(vin, cycles)
    if edges is None:
        edges = np.zeros(cycles + 1)
    edges = np.asarray(edges, dtype=float)
    if edges.size < cycles + 1:
        raise ModelError(f"edges holds {edges.size} offsets for {cycles} cycles")
    lengths = PERIOD + np.diff(edges[:cycles + 1])
    if noise:
        additive, reference_error, comparator_noise = loop_noise(params, cycles, seed)
        vin = vin + additive
    else:
        reference_error = comparator_noise = np.zeros(cycles)

    # the DAC and ELD DAC carry no differential current until the first decision
    vector = np.zeros(size + 4)
    previous, level = 0, 0.0
    decisions = np.empty(cycles, dtype=int)
    peak = 0.0
    runaway = False
    for cycle in range(cycles):
        overdrive = vector[summing] - params.offset_v
        decision = params.polarity * (1 if overdrive + comparator_noise[cycle] >= 0 else -1)
        decisions[cycle] = decision
        delay = switching(abs(overdrive))
        length = lengths[cycle]

        vector[size + VIN] = vin[cycle]
        vector[size + 3] = (vin[cycle + 1] - vin[cycle]) / length
        vector[size + DAC] = level
        vector[size + ELD] = previous
        vector = period.before_switch(vector, delay)
        switched = abs(output @ vector[:size])

        level = decision * (1 + reference_error[cycle])
        vector[size + DAC] = level
        vector[size + ELD] = decision
        vector = period.after_switch(vector, delay, length)
        previous = decision
        peak = max(peak, switched, abs(output @ vector[:size]))

        # a loop that runs away stops here and holds its decision, as a clipped loop would
        if not (peak < RUNAWAY_V and abs(vector[summing]) < RUNAWAY_V):
            decisions[cycle + 1:] = decision
            runaway = True
            break
    return Run(decisions, peak, runaway)


def filter_response(params, frequency):
    """vod / vin of the loop filter with the DAC and ELD DAC held."""
    equations = state_equations(params)
    identity = np.eye(equations.size)
    response = []
    for value in np.atleast_1d(frequency):
        omega = 2j * math.pi * value
        response.append(equations.output @ np.linalg.solve(omega * identity - equations.system,
                                                          equations.inputs[:, VIN]))
    return np.array(response)


def sampled_loop_filter(params, frequency, overdrive=None):
    """Summing-node voltage at the clock edges per decision, H(z) at z = exp(j 2 pi f T).

    The decision steps both DACs at the switching instant of the given overdrive (the smallest
    tabulated one by default), from the same period propagation as the simulation.
    """
    period = Period(params)
    delay = Switching(params)(overdrive if overdrive is not None else params.delay_overdrive_v[0])
    size = period.equations.size

    step = np.zeros(size + 4)
    step[size + DAC] = step[size + ELD] = 1.0
    before = period.propagator(delay)
    after = period.propagator(PERIOD - delay)
    transition = after[:size, :size] @ before[:size, :size]
    held = after[:size, :size] @ (before[:size] @ step)
    switched = after[:size] @ step

    response = []
    for value in np.atleast_1d(frequency):
        z = np.exp(2j * math.pi * value * PERIOD)
        state = np.linalg.solve(z * np.eye(size) - transition, switched + held / z)
        response.append(state[period.equations.summing])
    return np.array(response)
