import math
import os

import numpy as np
import pytest

import measure
import model_blocks
from measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


# ngspice logs

def log_text(name):
    with open(case(name)) as handle:
        return handle.read()


@pytest.mark.parametrize("name", ["ngspice_recovered.log", "ngspice_recovered_by_source.log"])
def test_recovered_operating_point_passes(name):
    assert measure.log_failure(log_text(name)) is None


@pytest.mark.parametrize("name, reason", [
    ("ngspice_no_operating_point.log", "gmin stepping failed"),
    ("ngspice_failed_then_later_op.log", "gmin stepping failed"),
    ("ngspice_transient_op.log", "Transient op"),
    ("ngspice_ac_aborted.log", "iteration limit"),
])
def test_missing_operating_point_fails(name, reason):
    assert measure.log_failure(log_text(name)) == reason


def test_other_log_failures():
    assert measure.log_failure("doAnalyses: TRAN:  Timestep too small") == "Timestep too small"
    assert measure.log_failure("Error: matrix is singular") == "Error"
    assert measure.log_failure("No. of Data Rows : 5\n") is None


# amplifier fit

FREQUENCY = np.logspace(1, 10, 181)


def two_pole(gain=1200.0, first=6.0e4, second=6.1e7):
    return model_blocks.response_model(FREQUENCY, gain, [first, second], [])


def test_two_poles_fitted_back():
    fit = model_blocks.fit_response(FREQUENCY, two_pole())
    assert fit["dc_gain"] == pytest.approx(1200.0, rel=0.01)
    assert fit["poles_hz"] == pytest.approx([6.0e4, 6.1e7], rel=0.01)
    assert fit["zeros_hz"] == []
    ugf, _ = model_blocks.unity_crossing(FREQUENCY, two_pole())
    assert fit["ugf_hz"] == pytest.approx(ugf)


def test_inverted_response_keeps_its_sign():
    fit = model_blocks.fit_response(FREQUENCY, -two_pole())
    assert fit["dc_gain"] == pytest.approx(-1200.0, rel=0.01)
    assert fit["poles_hz"] == pytest.approx([6.0e4, 6.1e7], rel=0.01)


def test_wrong_sign_fails_the_phase_check():
    fit = {"dc_gain": -1200.0, "poles_hz": [6.0e4, 6.1e7], "zeros_hz": []}
    crossing, phase = model_blocks.fit_error(FREQUENCY, two_pole(), fit)
    assert crossing == pytest.approx(0.0, abs=1e-9)
    assert abs(phase) == pytest.approx(180.0, abs=1e-6)


def test_zero_and_third_pole_fitted_back():
    response = model_blocks.response_model(FREQUENCY, 800.0, [2e4, 1.5e7, 2e9], [1.5e8])
    fit = model_blocks.fit_response(FREQUENCY, response, shapes=((3, 1),))
    assert fit["dc_gain"] == pytest.approx(800.0, rel=0.01)
    assert fit["poles_hz"][:2] == pytest.approx([2e4, 1.5e7], rel=0.01)
    assert fit["zeros_hz"] == pytest.approx([1.5e8], rel=0.05)


def test_second_doublet_takes_five_poles():
    poles, zeros = [5.8e4, 1.16e6, 6.9e6, 1.4e7, 1.8e9], [8.8e4, 3.85e6, 1.3e8]
    response = model_blocks.response_model(FREQUENCY, 360.0, poles, zeros)
    with pytest.raises(MeasureError, match="4 poles 2 zeros"):
        model_blocks.fit_response(FREQUENCY, response, shapes=((4, 2),))
    fit = model_blocks.fit_response(FREQUENCY, response)
    assert fit["dc_gain"] == pytest.approx(360.0, rel=0.01)
    assert fit["poles_hz"] == pytest.approx(poles, rel=0.02)
    assert fit["zeros_hz"] == pytest.approx(zeros, rel=0.02)


def test_right_half_plane_zero_is_negative():
    response = model_blocks.response_model(FREQUENCY, 1000.0, [1e5, 3e7], [-4e8])
    phase = np.degrees(np.unwrap(np.angle(response)))
    plain = np.degrees(np.unwrap(np.angle(model_blocks.response_model(FREQUENCY, 1000.0,
                                                                       [1e5, 3e7], [4e8]))))
    assert phase[-1] < plain[-1] - 90


def test_quadrature_start_fails():
    with pytest.raises(MeasureError):
        model_blocks.fit_response(FREQUENCY, 1j * two_pole())


def test_no_unity_crossing_fails():
    with pytest.raises(MeasureError):
        model_blocks.unity_crossing(FREQUENCY, two_pole(gain=0.5))


def test_first_order_pole():
    frequency = np.logspace(6, 11, 101)
    response = 0.98 / (1 + 1j * frequency / 6e8)
    assert model_blocks.first_order_pole(frequency, response) == pytest.approx(6e8, rel=0.002)


# noise routes

def test_route_spectra_of_known_devices():
    frequency = np.array([10.0, 1e3, 1e5, 1e7])
    gain = np.array([1000.0, 900.0, 100.0, 2.0])
    spectra = {
        "onoise_n.xdac.xpp1.nsg13_lv_pmos": np.array([3.0, 3.0, 2.0, 1.0]) * 1e-6,
        "onoise_n.xamp.x0.nsg13_lv_pmos": np.array([4.0, 1.0, 1.0, 1.0]) * 1e-6,
        "onoise_r.xsabnet.x13.r1": np.array([1.0, 1.0, 1.0, 1.0]) * 1e-6,
        "onoise_n.xdac.xt1.nsg13_lv_nmos": np.array([12.0, 5.0, 2.0, 0.5]) * 1e-6,
        "onoise_n.xbias.xmp1.nsg13_lv_pmos": np.array([5.0, 2.0, 1.0, 0.5]) * 1e-6,
        "onoise_rref": np.array([0.0, 1.0, 1.0, 0.0]) * 1e-6,
        "onoise_rclk": np.array([0.1, 0.1, 0.1, 0.1]) * 1e-6,
    }
    # silent devices for the rest of the table's patterns
    for name in ("n.xbiasamp.xmpa.nsg13_lv_pmos", "n.xcmfb.xmn1.nsg13_lv_nmos", "r.xsabnet.rfloat0",
                 "r.xamp.rfloat0", "r.xcmfb.rfloat0", "n.xeld.xmp1.nsg13_lv_pmos",
                 "n.xcomparator.xip.nsg13_lv_nmos", "rinp"):
        spectra["onoise_" + name] = np.zeros(4)
    output = np.sqrt(sum(value ** 2 for value in spectra.values()))
    routes = measure.noise_route_spectra(spectra, output, output / gain)

    additive = (np.array([9, 9, 4, 1]) + np.array([16, 1, 1, 1]) + 1) * 1e-12 / gain ** 2
    reference = (np.array([144, 25, 4, 0.25]) + np.array([25, 4, 1, 0.25])
                 + np.array([0, 1, 1, 0])) * 1e-12 / gain ** 2
    assert routes["additive"] == pytest.approx(additive, rel=1e-12)
    assert routes["reference"] == pytest.approx(reference, rel=1e-12)
    assert routes["bench"] == pytest.approx(0.01e-12 / gain ** 2, rel=1e-12)


def test_route_spectra_must_add_up():
    spectra = {"onoise_n.xamp.x0.nsg13_lv_pmos": np.array([1.0, 1.0]) * 1e-6}
    with pytest.raises(MeasureError, match="do not add up"):
        measure.noise_route_spectra(spectra, np.array([1.0, 1.1]) * 1e-6, np.array([1.0, 1.0]),
                                    required=["xamp.*"])


def test_route_spectra_pattern_without_a_device_fails():
    spectra = {"onoise_n.xamp.x0.nsg13_lv_pmos": np.array([1.0, 1.0]) * 1e-6,
               "onoise_n.xdac.xt1.nsg13_lv_nmos": np.array([1.0, 1.0]) * 1e-6}
    output = np.array([2.0, 2.0]) ** 0.5 * 1e-6
    assert set(measure.noise_route_spectra(spectra, output, output,
                                           required=["xdac.*", "xamp.*"])) == {"reference", "additive"}
    with pytest.raises(MeasureError, match=r"pattern xbias\.\* matches no device"):
        measure.noise_route_spectra(spectra, output, output,
                                    required=["xdac.*", "xamp.*", "xbias.*"])
    with pytest.raises(MeasureError, match=r"pattern xdac\.xp\[pn\]\[0-9\] matches no device"):
        measure.noise_route_spectra(spectra, output, output)


def test_route_spectra_device_in_no_route_fails():
    spectra = {"onoise_n.xspare.x0.nsg13_lv_pmos": np.array([1.0, 1.0])}
    with pytest.raises(MeasureError):
        measure.noise_route_spectra(spectra, np.array([1.0, 1.0]), np.array([1.0, 1.0]))


def test_route_spectra_nan_fails():
    spectra = {"onoise_n.xamp.x0.nsg13_lv_pmos": np.array([1.0, math.nan])}
    with pytest.raises(MeasureError):
        measure.noise_route_spectra(spectra, np.array([1.0, 1.0]), np.array([1.0, 1.0]))


def test_device_totals_from_a_display():
    names = measure.read_vector_names(case("model_noise_names.txt"))
    devices = measure.device_names([name for name in names if name.startswith("onoise_")
                                    and name != "onoise_spectrum"])
    assert devices == ["onoise_n.xamp.x0.nsg13_lv_pmos", "onoise_n.xdac.xt1.nsg13_lv_nmos",
                       "onoise_r.xsabnet.x13.r1", "onoise_rinp"]
    assert [measure.device_instance(name[len("onoise_"):]) for name in devices] == \
        ["xamp.x0", "xdac.xt1", "xsabnet.x13", "rinp"]


def test_display_without_vectors_fails():
    with pytest.raises(MeasureError):
        measure.read_vector_names(case("model_values.txt"))


def test_band_rms_of_a_white_density():
    frequency = np.logspace(1, 7.4, 321)
    density = np.full(frequency.size, 4e-16)
    assert measure.band_rms(frequency, density, 10, 5e5) == pytest.approx(
        math.sqrt(4e-16 * (5e5 - 10)), rel=1e-3)
    with pytest.raises(MeasureError):
        measure.band_rms(frequency, density, 1, 5e5)


def test_sampled_noise_of_a_white_density():
    frequency = np.logspace(3, 11, 161)
    density = np.full(frequency.size, 2e-9)
    integration = 200e-12
    assert model_blocks.sampled_noise(frequency, density, integration) == pytest.approx(
        2e-9 / math.sqrt(2 * integration), rel=0.03)


# waveforms

def synthetic_edges(delays, levels=(-30e-6, 30e-6), vdd=1.2):
    time = np.arange(0, 60e-9, 5e-12)
    clock = np.zeros_like(time)
    current = np.full_like(time, levels[0])
    edges = [2e-9, 22e-9, 42e-9]
    for index, (edge, delay) in enumerate(zip(edges, delays)):
        clock += vdd * np.clip((time - edge) / 100e-12, 0, 1) * (time < edge + 10e-9)
        clock -= vdd * np.clip((time - edge - 10e-9) / 100e-12, 0, 1) * (time < edge + 20e-9)
        start, stop = levels if index % 2 == 0 else levels[::-1]
        switch = edge + 50e-12 + delay
        current = np.where(time >= edge, start + (stop - start) / (1 + np.exp(np.clip((switch - time) / 30e-12, -50, 50))),
                           current)
    return time, clock, current, edges


def test_delay_of_a_synthetic_waveform():
    delays = [1.20e-9, 1.25e-9, 1.21e-9]
    time, clock, current, edges = synthetic_edges(delays)
    measured = model_blocks.clock_to_dac_delays(time, clock, current, edges, 0.6)
    assert measured == pytest.approx(delays, abs=1e-12)


def test_delay_with_unequal_levels_crosses_half_way():
    delays = [1.20e-9, 1.25e-9, 1.21e-9]
    time, clock, current, edges = synthetic_edges(delays, levels=(-10e-6, 30e-6))
    measured = model_blocks.clock_to_dac_delays(time, clock, current, edges, 0.6)
    assert measured == pytest.approx(delays, abs=1e-12)


@pytest.mark.parametrize("levels", [(-30e-6, 30e-6), (30e-6, -30e-6)])
def test_delay_ignores_an_early_glitch_past_half_way(levels):
    delays = [1.20e-9, 1.25e-9, 1.21e-9]
    time, clock, current, edges = synthetic_edges(delays, levels=levels)
    for index, (edge, delay) in enumerate(zip(edges, delays)):
        toward = levels[1] if index % 2 == 0 else levels[0]
        spike = np.clip(1 - np.abs(time - (edge + delay - 100e-12)) / 15e-12, 0, None)
        current = current + 1.2 * toward * spike
    measured = model_blocks.clock_to_dac_delays(time, clock, current, edges, 0.6)
    assert measured == pytest.approx(delays, abs=1e-12)


def test_delay_without_switching_fails():
    time, clock, current, edges = synthetic_edges([1.2e-9] * 3)
    with pytest.raises(MeasureError):
        model_blocks.clock_to_dac_delays(time, clock, np.full_like(time, 30e-6), edges, 0.6)


def test_delay_without_clock_fails():
    time, clock, current, edges = synthetic_edges([1.2e-9] * 3)
    with pytest.raises(MeasureError):
        model_blocks.clock_to_dac_delays(time, np.zeros_like(time), current, edges, 0.6)


def test_threshold_of_a_ramp():
    ramp = np.arange(-1.5e-3, 1.51e-3, 0.1e-3)
    polarity, offset, gap = model_blocks.comparator_threshold(ramp, np.where(ramp > 0.32e-3, 1, -1))
    assert polarity == 1
    assert offset == pytest.approx(0.35e-3, abs=1e-9)
    assert gap == pytest.approx(0.1e-3)

    polarity, offset, _ = model_blocks.comparator_threshold(ramp[::-1],
                                                            np.where(ramp[::-1] > -0.52e-3, -1, 1))
    assert polarity == -1
    assert offset == pytest.approx(-0.55e-3, abs=1e-9)


def test_threshold_outside_the_ramp_fails():
    ramp = np.arange(-1.5e-3, 1.51e-3, 0.1e-3)
    with pytest.raises(MeasureError):
        model_blocks.comparator_threshold(ramp, np.ones(ramp.size, dtype=int))


# simulator output

def test_values_of_a_print():
    values = model_blocks.read_values(case("model_values.txt"), ("v(op)", "v(xn)"))
    assert values["v(op)"] == pytest.approx(0.5561201802861)
    assert values["v(xn)"] == pytest.approx(0.3491355558391)


@pytest.mark.parametrize("name", ["model_values_garbled.txt", "model_missing.txt"])
def test_garbled_or_missing_print_fails(name):
    with pytest.raises(MeasureError):
        model_blocks.read_values(case(name), ("v(op)",))


def test_print_without_a_value_fails():
    with pytest.raises(MeasureError):
        model_blocks.read_values(case("model_values.txt"), ("v(sp)",))


@pytest.mark.parametrize("name", ["model_missing.txt", "model_short.txt", "model_ragged.txt",
                                  "model_nan.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        model_blocks.read_complex(case(name), 1)


# network and netlist

def test_network_elements_from_pin_currents():
    frequency = np.logspace(2, 6, 5)
    s = 2j * np.pi * frequency
    r1, rcm, r2, c1, c2, ground, coupling = 10e3, 14e3, 4.6e3, 7.6e-12, 7.6e-12, 0.4e-12, 0.3e-12
    into_inp = np.full(frequency.size, 1 / r1, dtype=complex)
    into_on = s * c1
    into_op = 1 / (r2 + 1 / (s * c2))
    into_xn = s * coupling
    to_ground = 1 / rcm + s * ground
    driven = -(into_inp + into_on + into_op + into_xn + to_ground)
    currents = [driven, into_xn, into_inp, np.zeros_like(driven), into_op, into_on]
    values = model_blocks.network_values(frequency, currents)
    assert values["r1_ohm"] == pytest.approx(r1)
    assert values["rcm_ohm"] == pytest.approx(rcm, rel=1e-6)
    assert values["r2_ohm"] == pytest.approx(r2)
    assert values["c1_f"] == pytest.approx(c1)
    assert values["c2_f"] == pytest.approx(c2)
    assert values["cx_f"] == pytest.approx(ground + 2 * coupling, rel=1e-6)
    assert values["r_source_ohm"] == 50.0

    with pytest.raises(MeasureError):
        model_blocks.network_values(frequency, [driven + s * 2e-12] + currents[1:])
    with pytest.raises(MeasureError):
        model_blocks.network_values(frequency[:4], [current[:4] for current in currents])


def test_sources_and_strongarm_from_a_netlist():
    netlist = case("model_cells.spice")
    assert model_blocks.sources(netlist) == {
        "amp": "extracted", "network": "extracted", "dac": "schematic", "eld": "schematic",
        "comparator": "schematic", "noise": "extracted core, schematic elsewhere"}
    assert model_blocks.strongarm_devices(netlist).splitlines() == [
        "xtail ts gclk avss avss sg13_lv_nmos w=8u l=0.13u ng=2",
        "xip om1 sp ts avss sg13_lv_nmos w=8u l=0.3u ng=2",
        "xin op1 sn ts avss sg13_lv_nmos w=8u l=0.3u ng=2"]
    with pytest.raises(MeasureError):
        model_blocks.strongarm_devices(case("model_values.txt"))


def delay_run():
    groups = [0.25] * 3 + [0.1, 0.1, 0.01, 0.01, 0.001, 0.001]
    wanted = np.array([1, -1] * 4 + [1])
    overdrive = np.array(groups) * 1.05
    return overdrive, wanted.copy(), groups, wanted


def test_delay_run_within_tolerance_is_accepted():
    overdrive, decided, groups, wanted = delay_run()
    decided[0] = -decided[0]
    assert model_blocks.delay_run_accepted(overdrive, decided, groups, wanted, 3)


@pytest.mark.parametrize("edge", [3, 8])
def test_delay_run_off_target_is_refused(edge):
    overdrive, decided, groups, wanted = delay_run()
    overdrive[edge] = groups[edge] * 1.11
    assert not model_blocks.delay_run_accepted(overdrive, decided, groups, wanted, 3)
    overdrive[edge] = groups[edge] * 0.89
    assert not model_blocks.delay_run_accepted(overdrive, decided, groups, wanted, 3)


@pytest.mark.parametrize("edge", [2, 5])
def test_delay_run_out_of_step_is_refused(edge):
    overdrive, decided, groups, wanted = delay_run()
    decided[edge] = -decided[edge]
    assert not model_blocks.delay_run_accepted(overdrive, decided, groups, wanted, 3)


def test_short_delay_run_fails():
    overdrive, decided, groups, wanted = delay_run()
    with pytest.raises(MeasureError):
        model_blocks.delay_run_accepted(overdrive[:-1], decided, groups, wanted, 3)


def test_delay_drive_meets_each_target():
    targets = np.array([0.1, -0.1, 0.01, -0.01, 0.001, -0.001]) + 2e-4
    states = np.array([-1, 1, -1, 1, -1, 1])
    gain, step, constant = 0.98, -0.043, 0.4e-3
    drives, values = model_blocks.delay_drive(targets, states, gain, step, constant, 0.55)
    assert gain * np.array(values) + step * states + constant == pytest.approx(targets, abs=1e-12)
    first_p = [float(word) for word in drives[0].split()]
    first_n = [float(word) for word in drives[1].split()]
    assert first_p[1] - first_n[1] == pytest.approx(values[0], abs=1e-9)
    assert (first_p[1] + first_n[1]) / 2 == pytest.approx(0.55)
