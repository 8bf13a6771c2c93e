import os

import numpy as np
import pytest

import post

PERIOD = 20e-9
CLOCK_DELAY = 5.05e-9
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def wake_waveforms(ones_in_four, release=100e-9, valid_edge=32, cycles=180):
    time = np.arange(0, cycles * PERIOD, 0.1e-9)
    supply = 1.2
    pd = np.where(time < release, supply, 0.0)
    edges = CLOCK_DELAY + PERIOD * np.arange(cycles)
    first_edge = edges[edges > release][0]
    valid_at = first_edge + (valid_edge - 1) * PERIOD + 0.2e-9
    valid = np.where(time > valid_at, supply, 0.0)
    # dout changes 2 ns after each rising edge, a repeating pattern of four
    cycle = np.floor((time - CLOCK_DELAY - 2e-9) / PERIOD)
    dout = np.where(np.mod(cycle, 4) < ones_in_four, supply, 0.0)
    phase = np.mod(time - CLOCK_DELAY, PERIOD)
    clock = np.where(phase < PERIOD / 2, supply, 0.0) * (time > first_edge + 21 * PERIOD)
    common_mode = np.full_like(time, 0.35)
    return np.column_stack([time, pd, valid, dout, clock, common_mode]), valid_at - release


def write(path, table):
    np.savetxt(path, table, fmt="%.9e")


@pytest.mark.parametrize("ones, vin", [(3, 0.5), (1, -0.5), (2, 0.0)])
def test_wake_valid_time_and_mean(tmp_path, monkeypatch, capsys, ones, vin):
    table, valid_after = wake_waveforms(ones)
    write(tmp_path / "wake.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake", "wake.txt", "--clock-delay", str(CLOCK_DELAY),
                      "--vin", str(vin), "--vdd", "1.2"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["valid_us"] == pytest.approx(valid_after * 1e6, abs=2e-4)
    assert values["mean_fs"] == pytest.approx(vin)
    assert values["mean_error_fs"] == pytest.approx(0.0)
    assert values["clock_pulse_min_ns"] == pytest.approx(10.0, abs=0.2)


def test_wake_error_is_the_distance_from_the_input(tmp_path, monkeypatch, capsys):
    table, _ = wake_waveforms(3)
    write(tmp_path / "wake.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake", "wake.txt", "--clock-delay", str(CLOCK_DELAY),
                      "--vin", "-0.5", "--vdd", "1.2"]) == 0
    assert figures(capsys.readouterr().out)["mean_error_fs"] == pytest.approx(1.0)


def test_wake_takes_vin_from_the_environment(tmp_path, monkeypatch, capsys):
    table, _ = wake_waveforms(1)
    write(tmp_path / "wake.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VIN", "-0.5")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["wake", "wake.txt", "--clock-delay", str(CLOCK_DELAY)]) == 0
    assert figures(capsys.readouterr().out)["mean_error_fs"] == pytest.approx(0.0)


def test_wake_fails_without_vin_or_with_a_short_run(tmp_path, monkeypatch):
    table, _ = wake_waveforms(3)
    write(tmp_path / "wake.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    assert post.main(["wake", "wake.txt", "--clock-delay", str(CLOCK_DELAY), "--vdd", "1.2"]) == 1
    write(tmp_path / "short.txt", table[: len(table) // 2])
    assert post.main(["wake", "short.txt", "--clock-delay", str(CLOCK_DELAY),
                      "--vin", "0.5", "--vdd", "1.2"]) == 1
    write(tmp_path / "narrow.txt", table[:, :4])
    assert post.main(["wake", "narrow.txt", "--clock-delay", str(CLOCK_DELAY),
                      "--vin", "0.5", "--vdd", "1.2"]) == 1


def test_sine_reads_the_bitstream_at_falling_edges(tmp_path, monkeypatch, capsys):
    from test_measure import second_order_bitstream

    skip, cycles = 8, 2048
    bits = second_order_bitstream(0.5, cycles, 4)
    # bit k is held from 2 ns after rising edge skip + k until 2 ns after the next one
    time = np.arange(0, (skip + cycles + 2) * PERIOD, 0.5e-9)
    index = np.floor((time - CLOCK_DELAY - 2e-9) / PERIOD).astype(int) - skip
    level = np.where((index >= 0) & (index < cycles), bits[np.clip(index, 0, cycles - 1)], -1.0)
    dout = np.where(level > 0, 1.2, 0.0)
    swing = 0.3 * np.sin(2 * np.pi * time / 10e-6)
    write(tmp_path / "sine.txt", np.column_stack([time, dout, swing]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sine", "sine.txt", "--clock-delay", str(CLOCK_DELAY), "--skip", str(skip),
                      "--tone", str(4 * 50e6 / cycles), "--vdd", "1.2"]) == 0
    values = figures(capsys.readouterr().out)
    import measure
    assert values["sndr_db"] == pytest.approx(measure.sndr(bits, 50e6, 500e3, 4 * 50e6 / cycles), abs=0.01)
    assert values["swing_peak_v"] == pytest.approx(0.3, abs=0.005)



def test_settle_command_prints_the_time_and_final(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 1.1e-6, 0.5e-9)
    current = np.where(time < 300e-9, 0.0, 60e-6)
    write(tmp_path / "start.txt", np.column_stack([time, current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle", "start.txt", "--start", "100e-9", "--least", "30e-6",
                      "--print-final", "tail_ua"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["settle_ns"] == pytest.approx(200.0, abs=0.6)
    assert values["tail_ua"] == pytest.approx(60.0)


def test_settle_command_fails_on_missing_garbled_and_small(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle", "absent.txt", "--start", "0", "--least", "0"]) == 1
    (tmp_path / "garbled.txt").write_text("0 1e-6\n1e-9 x\n")
    assert post.main(["settle", "garbled.txt", "--start", "0", "--least", "0"]) == 1
    time = np.arange(0, 1e-6, 1e-9)
    write(tmp_path / "small.txt", np.column_stack([time, np.where(time < 0.5e-6, 0.0, 4e-6)]))
    assert post.main(["settle", "small.txt", "--start", "0", "--least", "5e-6"]) == 1


def fullscale_lines(text):
    return [line for line in text.splitlines() if line.startswith("level ")]


def test_saturation_reports_the_least_margin_and_its_device(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert post.main(["saturation", "saturation_slow.txt"]) == 0
    out = capsys.readouterr().out
    assert "least margin at xdac.xnl" in out
    assert figures(out.splitlines()[-1])["margin_mv"] == pytest.approx(-90.7, abs=0.05)
    # the device lines carry no equals sign, since such a line would be a figure
    assert sum("=" in line for line in out.splitlines()) == 1


def test_saturation_fails_on_a_device_with_no_values(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert post.main(["saturation", "saturation_missing_device.txt"]) == 1
    assert "margin_mv" not in capsys.readouterr().out


def test_fullscale_reports_the_worst_error(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert post.main(["fullscale", "fullscale_typ.txt"]) == 0
    out = capsys.readouterr().out
    assert len(fullscale_lines(out)) == 6
    assert all("=" not in line for line in fullscale_lines(out))
    # the largest error is negative, at 0.30 V, and is printed as its magnitude
    assert figures(out.splitlines()[-1])["error_pct"] == pytest.approx(1.3224, abs=1e-3)


def test_fullscale_fails_on_an_empty_field_or_a_transient_op(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert post.main(["fullscale", "fullscale_empty_field.txt"]) == 1
    assert post.main(["fullscale", "absent.txt"]) == 1
    assert post.main(["fullscale", "fullscale_typ.txt", "--log", "ngspice_transient_op.log"]) == 1
    assert "error_pct" not in capsys.readouterr().out


def test_wake_reports_the_lowest_common_mode_before_valid(tmp_path, monkeypatch, capsys):
    table, valid_after = wake_waveforms(3)
    time, common_mode = table[:, 0], table[:, 5]
    release = 100e-9
    # a dip to 0.21 V while waking, and lower levels before the release and after valid
    common_mode -= np.clip(0.14 - np.abs(time - (release + 200e-9)) * 1e6, 0, None)
    common_mode[time < release - 10e-9] = 0.05
    common_mode[time > release + valid_after + 10e-9] = 0.1
    write(tmp_path / "wake.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake", "wake.txt", "--clock-delay", str(CLOCK_DELAY),
                      "--vin", "0.5", "--vdd", "1.2"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["vg_cm_min_v"] == pytest.approx(0.21, abs=1e-4)
    assert values["mean_fs"] == pytest.approx(0.5)


def test_wake_common_mode_at_the_window_edge(tmp_path, monkeypatch, capsys):
    # a level that falls through the whole wake-up is lowest where valid rises
    table, valid_after = wake_waveforms(3)
    time = table[:, 0]
    table[:, 5] = 0.35 - 0.1 * time / time[-1]
    write(tmp_path / "wake.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake", "wake.txt", "--clock-delay", str(CLOCK_DELAY),
                      "--vin", "0.5", "--vdd", "1.2"]) == 0
    expected = 0.35 - 0.1 * (100e-9 + valid_after) / time[-1]
    assert figures(capsys.readouterr().out)["vg_cm_min_v"] == pytest.approx(expected, abs=1e-4)


# operating point of a plain deck

@pytest.mark.parametrize("name", ["ngspice_plain_true_gmin.log", "ngspice_plain_direct.log",
                                  "ngspice_recovered.log", "ngspice_recovered_by_source.log"])
def test_a_reached_operating_point_passes(name):
    post.check_operating_point(os.path.join(CASES, name))


@pytest.mark.parametrize("name, reason", [
    ("ngspice_transient_op.log", "Transient op"),
    ("ngspice_no_operating_point.log", "gmin stepping failed"),
    ("ngspice_failed_then_later_op.log", "gmin stepping failed"),
    ("ngspice_ac_aborted.log", "iteration limit"),
    ("ngspice_no_analysis.log", "no sign that the operating point was reached"),
])
def test_a_failed_operating_point_fails(name, reason):
    with pytest.raises(post.measure.MeasureError, match=reason):
        post.check_operating_point(os.path.join(CASES, name))


def test_log_option_fails_the_post(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 1e-6, 1e-9)
    write(tmp_path / "settle.txt", np.column_stack([time, np.where(time < 0.5e-6, 0.0, 40e-6)]))
    for name in ("ngspice_plain_true_gmin.log", "ngspice_transient_op.log"):
        (tmp_path / name).write_text(open(os.path.join(CASES, name)).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle = ["settle", "settle.txt", "--start", "0", "--least", "5e-6"]
    assert post.main(settle + ["--log", "ngspice_plain_true_gmin.log"]) == 0
    assert "settle_ns" in capsys.readouterr().out
    assert post.main(settle + ["--log", "ngspice_transient_op.log"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Transient op" in captured.err
    assert post.main(settle + ["--log", "absent.log"]) == 1


@pytest.mark.parametrize("command", [
    ["pm", "loop.txt"], ["wake", "wake.txt", "--clock-delay", "5e-9"], ["sine", "sine.txt",
     "--clock-delay", "5e-9", "--skip", "1", "--tone", "1e5"], ["noise", "noise.txt"],
    ["saturation", "saturation.txt"]])
def test_every_operating_point_post_takes_a_log(tmp_path, monkeypatch, capsys, command):
    # the log is read first, so its failure is the one reported
    (tmp_path / "run.log").write_text(open(os.path.join(CASES, "ngspice_transient_op.log")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(command + ["--log", "run.log"]) == 1
    assert "Transient op" in capsys.readouterr().err
