import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import model  # noqa: E402
from model import loop, noise  # noqa: E402
from model.params import PERIOD, SAMPLE_RATE  # noqa: E402

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_params_typ.json")
IN_BAND = [10e3, 50e3, 100e3, 250e3, 500e3]
OUT_OF_BAND = [2e6, 6.25e6, 12.5e6, 25e6]


@pytest.fixture(scope="module")
def typical():
    return model.load(TYPICAL)


def ideal_loop(params, delay=0.25, swing=0.15):
    """A loop matched to NTF (1 - 1/z)^2 by the design equations of doc/loop_coefficients.rst."""
    capacitance = PERIOD / (params.r1 * swing * (1.5 + delay))
    r2 = PERIOD ** 2 / (swing * params.r1 * capacitance ** 2)
    step = swing * (2 - (1.5 + delay) * (1 - delay) - (1 - delay) ** 2 / 2)
    return params.replace(r2=r2, c1=capacitance, c2=capacitance, dc_gain=1e9, poles_hz=(1e3,),
                          zeros_hz=(), summing_pole_hz=1e12, delay_s=(delay * PERIOD,) * 3,
                          eld_step_v=-step * params.full_scale)


def noise_transfer_error(params, frequencies, swing=0.15):
    """Largest relative distance of the loop's NTF, quantizer gain 1 / swing, from (1 - 1/z)^2."""
    z = np.exp(2j * np.pi * np.array(frequencies) * PERIOD)
    response = loop.sampled_loop_filter(params, frequencies)
    ntf = 1 / (1 - params.polarity * response / (swing * params.full_scale))
    return np.abs(ntf / (1 - 1 / z) ** 2 - 1).max()


def prototype_sndr(amplitude, cycles, settle, tone_bin):
    """One-bit modulator with NTF (1 - 1/z)^2 in error-feedback form."""
    frequency = tone_bin * SAMPLE_RATE / cycles
    signal = amplitude * np.sin(2 * np.pi * frequency * PERIOD * (np.arange(settle + cycles) - settle))
    bits = np.empty(signal.size)
    last = before = 0.0
    for index, value in enumerate(signal):
        quantizer_input = value - 2 * last + before
        bits[index] = 1.0 if quantizer_input >= 0 else -1.0
        last, before = bits[index] - quantizer_input, last
    return measure.sndr(bits[settle:], SAMPLE_RATE, 500e3, frequency)


def test_ideal_loop_gives_the_prototype_noise_transfer(typical):
    ideal = ideal_loop(typical)
    assert noise_transfer_error(ideal, IN_BAND) < 0.01
    assert noise_transfer_error(ideal, OUT_OF_BAND) < 0.01

    # a factor of 2 in R2 shows in band, a reversed ELD step only out of band
    assert noise_transfer_error(ideal.replace(r2=2 * ideal.r2), IN_BAND) > 0.5
    assert noise_transfer_error(ideal.replace(eld_step_v=-ideal.eld_step_v), OUT_OF_BAND) > 0.1


def test_ideal_loop_reaches_the_prototype_sndr(typical):
    cycles = 8192
    bin_ = model.figures.odd_bin(cycles)
    ideal = model.sndr_db(ideal_loop(typical), -6, bin_, cycles, noise=False)
    assert ideal == pytest.approx(prototype_sndr(0.5, cycles, 256, bin_), abs=1.5)
    assert ideal > 60


@pytest.mark.parametrize("vin", [0.3, -0.3])
def test_dc_mean(typical, vin):
    assert model.dc_mean(typical, vin, cycles=4000, noise=False) == pytest.approx(vin, abs=0.002)


def test_first_integrator_follows_r1(typical):
    ideal = ideal_loop(typical)
    frequency = 10e3
    s = 2j * math.pi * frequency
    r1 = ideal.r1 + ideal.r_source
    expected = (1 + s * ideal.r2 * ideal.c1) / (s ** 2 * r1 * ideal.r2 * ideal.c1 ** 2)
    response = loop.filter_response(ideal, frequency)[0]
    assert abs(response / expected - 1) < 0.01

    doubled = loop.filter_response(ideal.replace(r1=2 * ideal.r1), frequency)[0]
    assert abs(doubled / response) == pytest.approx(r1 / (2 * ideal.r1 + ideal.r_source), rel=0.01)


def test_reversed_eld_step_fails(typical):
    reversed_step = typical.replace(eld_step_v=-typical.eld_step_v)

    # the amplifier does not clip in the model, so at -6 dBFS the reversed step shows mostly as swing
    nominal = model.tone(typical, -6, cycles=4096, noise=False)
    wrong = model.tone(reversed_step, -6, cycles=4096, noise=False)
    assert nominal.sndr_db > 60
    assert wrong.sndr_db < nominal.sndr_db - 4
    assert wrong.peak_output_v > 1.5 * nominal.peak_output_v

    nominal = model.sndr_db(typical, -3, cycles=4096, noise=False)
    assert model.sndr_db(reversed_step, -3, cycles=4096, noise=False) <= nominal - 10


def test_crossed_dac_fails_without_crashing(typical):
    crossed = typical.replace(dac_current=-typical.dac_current)
    assert model.sndr_db(crossed, cycles=2048, noise=False) < 40
    assert abs(model.dc_mean(crossed, 0.3, noise=False) - 0.3) > 0.5


def test_switching_delay_is_interpolated_in_log_overdrive(typical):
    delay = loop.Switching(typical)
    assert delay(1e-3) == pytest.approx(1.22e-9, abs=1e-16)
    assert delay(0.1) == pytest.approx(1.2197e-9, abs=1e-16)
    assert delay(math.sqrt(1e-3 * 1e-2)) == pytest.approx(1.21995e-9, abs=1e-16)
    assert delay(1e-6) == delay(1e-3)
    assert delay(1.0) == delay(0.1)


def test_unity_gain_frequency_and_scaling(typical):
    assert loop.unity_gain_frequency(typical) == pytest.approx(120.5e6, rel=0.005)
    scaled = loop.scale_amplifier(typical, 50e6)
    assert loop.unity_gain_frequency(scaled) == pytest.approx(50e6, rel=1e-4)
    assert scaled.poles_hz[1] / scaled.poles_hz[0] == pytest.approx(typical.poles_hz[1] / typical.poles_hz[0])


def test_noise_levels_of_the_test_parameters(typical):
    frequency = typical.noise_frequency_hz
    assert noise.in_band_rms(frequency, typical.additive_v2_hz) == pytest.approx(39e-6, rel=0.01)
    assert noise.in_band_rms(frequency, typical.reference_v2_hz) == pytest.approx(133e-6, rel=0.01)


def test_shaped_sequence_follows_its_density():
    rng = np.random.default_rng(5)
    white = noise.shaped_sequence([10.0, 25e6], [4e-16, 4e-16], 1 << 16, rng)
    assert white.std() == pytest.approx(math.sqrt(4e-16 * SAMPLE_RATE / 2), rel=0.02)

    # a density that falls by 100 above 1 MHz keeps its in-band power and loses the rest
    table = [10.0, 1e6, 2e6, 25e6]
    shaped = noise.shaped_sequence(table, [1e-14, 1e-14, 1e-16, 1e-16], 1 << 16, rng)
    spectrum = np.abs(np.fft.rfft(shaped)) ** 2 * 2 / (SAMPLE_RATE * shaped.size)
    bins = np.fft.rfftfreq(shaped.size, PERIOD)
    assert spectrum[(bins > 1e4) & (bins < 5e5)].mean() == pytest.approx(1e-14, rel=0.1)
    assert spectrum[bins > 3e6].mean() == pytest.approx(1e-16, rel=0.1)


def test_noise_is_seeded(typical):
    first = model.simulate(typical, 0.1, 500, noise=True, seed=1).decisions
    assert np.array_equal(first, model.simulate(typical, 0.1, 500, noise=True, seed=1).decisions)
    assert not np.array_equal(first, model.simulate(typical, 0.1, 500, noise=True, seed=2).decisions)


def garbled(change):
    data = json.load(open(TYPICAL))
    change(data)
    return data


def drop(section, key):
    return lambda data: data[section].pop(key)


def put(section, key, value):
    return lambda data: data[section].__setitem__(key, value)


def reverse_grid(data):
    data["noise"]["frequency_hz"].reverse()


@pytest.mark.parametrize("change", [
    drop("network", "r2_ohm"),
    drop("noise", "reference_v2_hz"),
    put("network", "c1_f", "7.6p"),
    put("amp", "dc_gain", float("nan")),
    put("summing", "pole_hz", float("inf")),
    put("amp", "poles_hz", []),
    reverse_grid,
    put("noise", "frequency_hz", [10.0]),
    put("comparator", "polarity", 0),
    put("comparator", "polarity", True),
    put("dac", "delay_s", [[0.001, 1.22e-9], [0.1, 1.2197e-9]]),
    put("dac", "delay_s", [[0.01, 1.22e-9], [0.001, 1.2199e-9], [0.1, 1.2197e-9]]),
    put("eld", "step_v", None),
], ids=["missing r2", "missing reference density", "string", "nan", "infinite", "no poles",
        "descending grid", "short grid", "polarity 0", "polarity bool", "two delays", "unordered delays",
        "null"])
def test_garbled_parameters_fail(tmp_path, change):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(garbled(change)))
    with pytest.raises(model.ModelError):
        model.load(str(path))


def test_negative_density_fails(tmp_path):
    def negative(data):
        data["noise"]["additive_v2_hz"][3] = -1e-15
    path = tmp_path / "params.json"
    path.write_text(json.dumps(garbled(negative)))
    with pytest.raises(model.ModelError):
        model.load(str(path))


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(str(tmp_path / "absent.json"))
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "typ", ')
    with pytest.raises(model.ModelError):
        model.load(str(broken))


def test_clock_jitter_is_seeded_and_sized():
    edges = noise.clock_edges(20000, seed=4)
    assert edges.size == 20001
    assert edges.std() == pytest.approx(5e-12, rel=0.03)
    assert np.array_equal(edges, noise.clock_edges(20000, seed=4))
    # the clock's generator is its own: the other three streams do not move with it
    assert not np.array_equal(edges, noise.clock_edges(20000, seed=5))


def test_clean_edges_change_nothing(typical):
    clean = model.simulate(typical, 0.1, 400, noise=False).decisions
    zero = model.simulate(typical, 0.1, 400, noise=False, edges=np.zeros(401)).decisions
    assert np.array_equal(clean, zero)


def test_large_jitter_lowers_the_sndr(typical):
    # 200 ps rms on every edge, 1 % of the period, moves the charge of each DAC transition by
    # about 1.4 % of a period's; in band that is an error near -46 dB of a -6 dBFS tone
    cycles = 4096
    bin_ = model.figures.odd_bin(cycles)
    clean = model.tone(typical, -6, bin_, cycles, noise=True, seed=1, jitter_rms=0.0).sndr_db
    jittered = model.tone(typical, -6, bin_, cycles, noise=True, seed=1, jitter_rms=200e-12).sndr_db
    assert jittered < 50 < clean


def test_short_edge_list_fails(typical):
    with pytest.raises(model.ModelError):
        model.simulate(typical, 0.1, 100, noise=False, edges=np.zeros(50))


def test_three_tones_near_100_200_and_400_khz():
    frequencies = [bin_ * SAMPLE_RATE / model.figures.RECORD_CYCLES
                   for bin_ in (model.figures.odd_bin(model.figures.RECORD_CYCLES, frequency)
                                for frequency in model.figures.TONES_HZ)]
    assert frequencies == pytest.approx([100e3, 200e3, 400e3], rel=0.01)
    assert len(set(model.figures.TONE_SEEDS)) == 3


@pytest.mark.parametrize("figures", [[63.1, 64.5, 66.0], [66.0, 64.5, 63.1], [64.5, 63.1, 66.0]])
def test_worst_and_mean_in_any_order(figures):
    worst, mean = model.worst_and_mean(figures)
    assert worst == 63.1
    assert mean == pytest.approx(64.5333, abs=1e-4)


def test_worst_and_mean_refuse_nothing_or_nan():
    with pytest.raises(model.ModelError):
        model.worst_and_mean([])
    with pytest.raises(model.ModelError):
        model.worst_and_mean([63.0, float("nan")])
    assert model.worst_and_mean([63.0, -math.inf])[0] == -math.inf
