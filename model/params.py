import dataclasses
import json
import math

PERIOD = 20e-9
SAMPLE_RATE = 1 / PERIOD

# the clock pin's jitter, rms, the most the ports table allows; each edge moves on its own
CLOCK_JITTER_S = 5e-12


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    source: dict
    r1: float
    r2: float
    rcm: float
    c1: float
    c2: float
    cx: float
    r_source: float
    dc_gain: float
    poles_hz: tuple
    zeros_hz: tuple
    ugf_hz: float
    summing_pole_hz: float
    offset_v: float
    comparator_noise_v: float
    polarity: int
    dac_current: float
    delay_overdrive_v: tuple
    delay_s: tuple
    eld_step_v: float
    noise_frequency_hz: tuple
    additive_v2_hz: tuple
    reference_v2_hz: tuple

    @property
    def full_scale(self):
        return -self.dac_current * self.r1

    def replace(self, **changes):
        return validate(dataclasses.replace(self, **changes))


def _field(data, path):
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"missing field {path}")
        value = value[key]
    return value


def _number(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{path} is not finite")
    return float(value)


def _numbers(value, path):
    if not isinstance(value, list):
        raise ModelError(f"{path} is not a list")
    return tuple(_number(item, f"{path}[{index}]") for index, item in enumerate(value))


def _text(value, path):
    if not isinstance(value, str):
        raise ModelError(f"{path} is not a string")
    return value


def from_dict(data):
    def number(path):
        return _number(_field(data, path), path)

    def numbers(path):
        return _numbers(_field(data, path), path)

    source = _field(data, "source")
    if not isinstance(source, dict):
        raise ModelError("source is not a table")
    for key, value in source.items():
        _text(value, f"source.{key}")

    table = _field(data, "dac.delay_s")
    if not isinstance(table, list) or not all(isinstance(row, list) and len(row) == 2 for row in table):
        raise ModelError("dac.delay_s is not a list of [overdrive, delay] pairs")
    rows = [_numbers(row, f"dac.delay_s[{index}]") for index, row in enumerate(table)]

    polarity = number("comparator.polarity")
    if polarity not in (1.0, -1.0):
        raise ModelError("comparator.polarity must be +1 or -1")

    params = Params(
        corner=_text(_field(data, "corner"), "corner"),
        source=dict(source),
        r1=number("network.r1_ohm"),
        r2=number("network.r2_ohm"),
        rcm=number("network.rcm_ohm"),
        c1=number("network.c1_f"),
        c2=number("network.c2_f"),
        cx=number("network.cx_f"),
        r_source=number("network.r_source_ohm"),
        dc_gain=number("amp.dc_gain"),
        poles_hz=numbers("amp.poles_hz"),
        zeros_hz=numbers("amp.zeros_hz"),
        ugf_hz=number("amp.ugf_hz"),
        summing_pole_hz=number("summing.pole_hz"),
        offset_v=number("comparator.offset_v"),
        comparator_noise_v=number("comparator.noise_rms_v"),
        polarity=int(polarity),
        dac_current=number("dac.current_a"),
        delay_overdrive_v=tuple(row[0] for row in rows),
        delay_s=tuple(row[1] for row in rows),
        eld_step_v=number("eld.step_v"),
        noise_frequency_hz=numbers("noise.frequency_hz"),
        additive_v2_hz=numbers("noise.additive_v2_hz"),
        reference_v2_hz=numbers("noise.reference_v2_hz"),
    )
    return validate(params)


def validate(params):
    for name in ("r1", "r2", "rcm", "c1", "c2", "summing_pole_hz"):
        if not getattr(params, name) > 0:
            raise ModelError(f"{name} must be positive")
    for name in ("cx", "r_source", "comparator_noise_v"):
        if getattr(params, name) < 0:
            raise ModelError(f"{name} must not be negative")
    if params.dc_gain == 0 or params.dac_current == 0:
        raise ModelError("dc_gain and dac current must not be zero")

    if not params.poles_hz:
        raise ModelError("amp.poles_hz is empty")
    if any(pole <= 0 for pole in params.poles_hz):
        raise ModelError("amp.poles_hz must be positive (left half-plane)")
    if any(zero == 0 for zero in params.zeros_hz):
        raise ModelError("amp.zeros_hz holds a zero at 0 Hz")
    if len(params.zeros_hz) > len(params.poles_hz):
        raise ModelError("amp has more zeros than poles")

    overdrive, delay = params.delay_overdrive_v, params.delay_s
    if len(overdrive) != 3 or overdrive[0] <= 0 or any(b <= a for a, b in zip(overdrive, overdrive[1:])):
        raise ModelError("dac.delay_s must hold three ascending positive overdrives")
    # the period is split in two segments at the switching instant
    if any(not 0 < value < PERIOD for value in delay):
        raise ModelError("dac delays must lie inside one clock period")

    frequency = params.noise_frequency_hz
    if len(frequency) < 2 or frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ModelError("noise.frequency_hz must hold at least two ascending positive frequencies")
    for name in ("additive_v2_hz", "reference_v2_hz"):
        density = getattr(params, name)
        if len(density) != len(frequency):
            raise ModelError(f"noise.{name} does not match noise.frequency_hz in length")
        if any(value < 0 for value in density):
            raise ModelError(f"noise.{name} holds a negative density")
    return params


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    try:
        return from_dict(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error
