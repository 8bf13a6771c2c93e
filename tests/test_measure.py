import math

import numpy as np
import pytest

import measure
import post


def two_pole(frequency, gain, pole1, pole2, zero=None):
    s = 2j * np.pi * frequency
    value = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    if zero is not None:
        value = value * (1 + s / (2 * np.pi * zero))
    return value


FREQUENCY = np.logspace(3, 10, 351)


def test_two_pole_margin_matches_closed_form():
    loop = two_pole(FREQUENCY, 1000.0, 1e5, 200e6)
    margin, crossing = measure.phase_margin(FREQUENCY, loop)
    # unity crossing of 1000 / (jf/1e5) (1 + jf/2e8) solved exactly
    f = 1e8 * math.sqrt(2) * math.sqrt(math.sqrt(1 + 4 * (1000 * 1e5 / 2e8) ** 2 / 1) - 1)
    expected = 180 - math.degrees(math.atan(f / 1e5)) - math.degrees(math.atan(f / 2e8))
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(f, rel=0.02)


def test_two_crossing_loop_reads_the_highest_falling_one():
    # rises through unity near 200 kHz (+78 degrees), falls through it near 66 MHz
    s = 2j * np.pi * FREQUENCY
    loop = (s / (2 * np.pi * 200e3)) / ((1 + s / (2 * np.pi * 1e6))
                                        * (1 + s / (2 * np.pi * 13.2e6))
                                        * (1 + s / (2 * np.pi * 500e6)))
    margin, crossing = measure.phase_margin(FREQUENCY, loop)
    assert crossing == pytest.approx(65e6, rel=0.05)
    expected = 180 + 90 - sum(math.degrees(math.atan(crossing / pole)) for pole in (1e6, 13.2e6, 500e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin > 90


def test_unstable_loop_gives_negative_margin():
    s = 2j * np.pi * FREQUENCY
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 2e6)))
    margin, _ = measure.phase_margin(FREQUENCY, loop)
    assert margin < 0


def test_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))


def write_loop(path, frequency, loop):
    with open(path, "w") as handle:
        for f, value in zip(frequency, loop):
            handle.write(f" {f:.8e}  {value.real:.8e} {value.imag:.8e} \n")


def test_pm_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "loop.txt", FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e5, 200e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pm", "loop.txt"]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert line.startswith("pm_deg = ")
    assert 40 < float(line.split("=")[1]) < 90


def test_pm_command_fails_on_missing_and_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pm", "absent.txt"]) == 1
    (tmp_path / "garbled.txt").write_text("1e3 0.5 0.1\n1e4 nan-ish 0.2\n")
    assert post.main(["pm", "garbled.txt"]) == 1
    (tmp_path / "short.txt").write_text("1e3 0.5\n1e4 0.4\n")
    assert post.main(["pm", "short.txt"]) == 1


def second_order_bitstream(amplitude, cycles, tone_bin):
    # discrete second-order modulator, NTF (1 - z^-1)^2
    first = second = 0.0
    bits = np.empty(cycles)
    for k in range(cycles):
        x = amplitude * math.sin(2 * math.pi * tone_bin * k / cycles)
        bit = 1.0 if second >= 0 else -1.0
        first += x - bit
        second += first - bit
        bits[k] = bit
    return bits


def test_sndr_of_an_ideal_second_order_loop():
    fs = 50e6
    bits = second_order_bitstream(0.5, 8192, 16)
    value = measure.sndr(bits, fs, 500e3, 16 * fs / 8192)
    assert 55 < value < 75


def test_sndr_of_a_tone_in_known_white_noise():
    rng = np.random.default_rng(7)
    count, fs, tone_bin = 2048, 50e6, 4
    n = np.arange(count)
    tone = 0.5 * np.sin(2 * np.pi * tone_bin * n / count)
    sigma = 0.01
    noise = rng.normal(0, sigma, count)
    # in band: noise power sigma^2 times the band share, less the five signal bins
    in_band_bins = 20 - 1 - 5
    expected = 10 * math.log10(0.125 / (sigma ** 2 * in_band_bins / (count / 2)))
    value = measure.sndr(tone + noise, fs, 500e3, tone_bin * fs / count)
    assert value == pytest.approx(expected, abs=1.5)
    # half the amplitude is 6 dB less
    halved = measure.sndr(tone / 2 + noise, fs, 500e3, tone_bin * fs / count)
    assert value - halved == pytest.approx(6.02, abs=1.0)


def test_sndr_refuses_a_tone_outside_the_band():
    bits = second_order_bitstream(0.5, 2048, 4)
    with pytest.raises(measure.MeasureError):
        measure.sndr(bits, 50e6, 500e3, 900e3)


def test_bitstream_mean_and_sampling_edges():
    period = 20e-9
    time = np.linspace(0, 40 * period, 40 * 200 + 1)
    # high for three cycles in four, switching 2 ns after each rising edge
    cycle = np.floor((time - 2e-9) / period)
    voltage = np.where(np.mod(cycle, 4) < 3, 1.2, 0.0)
    bits = measure.sample_bits(time, voltage, period / 2 + 20 * period, period, 16, 0.6)
    assert measure.bitstream_mean(bits) == pytest.approx(0.5)
    inverted = measure.sample_bits(time, 1.2 - voltage, period / 2 + 20 * period, period, 16, 0.6)
    assert measure.bitstream_mean(inverted) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, voltage, 30 * period, period, 100, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.bitstream_mean([1, 0, -1])


def test_first_rise_and_shortest_pulse():
    time = np.linspace(0, 100e-9, 10001)
    voltage = np.where((time > 10e-9) & (time < 13e-9), 1.0, 0.0) \
        + np.where((time > 50e-9) & (time < 60e-9), 1.0, 0.0)
    assert measure.first_rise(time, voltage, 0.5) == pytest.approx(10e-9, abs=2e-11)
    assert measure.first_rise(time, voltage, 0.5, after=20e-9) == pytest.approx(50e-9, abs=2e-11)
    assert measure.shortest_pulse(time, voltage, 0.5) == pytest.approx(3e-9, abs=4e-11)
    reversed_order = np.where((time > 10e-9) & (time < 20e-9), 1.0, 0.0) \
        + np.where((time > 50e-9) & (time < 52e-9), 1.0, 0.0)
    assert measure.shortest_pulse(time, reversed_order, 0.5) == pytest.approx(2e-9, abs=4e-11)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, voltage, 2.0)


def test_settle_time_of_a_known_exponential():
    time = np.arange(0, 1e-6, 0.1e-9)
    tau = 50e-9
    current = 10e-6 * (1 - np.exp(-time / tau))
    current[-1] = 10e-6
    # within 1 % after tau ln 100, within 2 % after tau ln 50
    assert measure.settle_time(time, current, 0.0) == pytest.approx(tau * np.log(100), abs=0.2e-9)
    assert measure.settle_time(time, current, 0.0, band=0.02) == pytest.approx(tau * np.log(50), abs=0.2e-9)
    assert measure.settle_time(time, current, 100e-9) == pytest.approx(tau * np.log(100) - 100e-9, abs=0.2e-9)
    assert measure.settle_time(time, -current, 0.0) == pytest.approx(tau * np.log(100), abs=0.2e-9)


def test_settle_time_counts_the_last_excursion():
    time = np.arange(0, 1e-6, 1e-9)
    current = np.full_like(time, 10e-6)
    current[:100] = 0.0
    current[500] = 10.2e-6
    assert measure.settle_time(time, current, 0.0) == pytest.approx(501e-9)


def test_settle_time_fails_without_a_start_or_a_current():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError, match="never leaves"):
        measure.settle_time(time, np.full_like(time, 10e-6), 0.0)
    with pytest.raises(measure.MeasureError, match="least"):
        measure.settle_time(time, np.linspace(0, 1e-6, time.size), 0.0, least=5e-6)
