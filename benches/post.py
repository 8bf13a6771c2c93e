import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

PERIOD = 20e-9
FULL_SCALE = 0.6


def run_folder_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def corner_parameter(name, given):
    if given is not None:
        return given
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"no {name} given and SIGNOFF_{name.upper()} is not set")
    return float(value)


def check_operating_point(path):
    """Fail unless an ngspice log shows its operating points reached without a transient op."""
    text = "\n".join(measure.read_lines(path))
    failure = measure.log_failure(text)
    if failure:
        raise measure.MeasureError(f"{path}: ngspice reports '{failure}'")
    if not measure.OPERATING_POINT_REACHED.search(text):
        raise measure.MeasureError(f"{path}: no sign that the operating point was reached")


def add_log_option(command):
    command.add_argument("--log", help="ngspice log of the run, checked for a failed operating point")


def phase_margin(arguments):
    frequency, loop_gain = measure.read_loop_gain(run_folder_file(arguments.file))
    margin, crossing = measure.phase_margin(frequency, loop_gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"crossing_mhz = {crossing / 1e6:.2f}")


def bits_after_valid(time, pd, valid, dout, supply, clock_delay, cycles):
    """Power-down release, the valid flag's rise, and the decisions of the cycles after it."""
    release = measure.first_rise(time, -pd, -supply / 2)
    valid_at = measure.first_rise(time, valid, supply / 2, after=release)

    # dout moves after the rising edge, so the falling edge samples it
    first_fall = clock_delay + PERIOD / 2
    cycles_before = max(0, int((valid_at - first_fall) // PERIOD) + 1)
    bits = measure.sample_bits(time, dout, first_fall + cycles_before * PERIOD,
                               PERIOD, cycles, supply / 2)
    return release, valid_at, bits


def wake(arguments):
    # columns: time, pd, valid, dout, clk at the comparator, vg common mode
    data = measure.read_columns(run_folder_file(arguments.file), 6)
    time, pd, valid, dout, clock, common_mode = data.T
    supply = corner_parameter("vdd", arguments.vdd)
    vin = corner_parameter("vin", arguments.vin)

    release, valid_at, bits = bits_after_valid(time, pd, valid, dout, supply,
                                               arguments.clock_delay, arguments.cycles)
    print(f"valid_us = {(valid_at - release) * 1e6:.4f}")
    mean = measure.bitstream_mean(bits)
    print(f"mean_fs = {mean:.4f}")
    print(f"mean_error_fs = {abs(mean - vin):.4f}")

    int_release = release + arguments.int_release * PERIOD
    print(f"vg_cm_release_v = {float(measure.np.interp(int_release, time, common_mode)):.4f}")
    waking = (time >= release) & (time <= valid_at)
    edges = measure.np.interp([release, valid_at], time, common_mode)
    print(f"vg_cm_min_v = {float(measure.np.concatenate((common_mode[waking], edges)).min()):.4f}")
    after_release = time >= release
    print(f"clock_pulse_min_ns = "
          f"{measure.shortest_pulse(time[after_release], clock[after_release], supply / 2) * 1e9:.3f}")


def sine(arguments):
    data = measure.read_columns(run_folder_file(arguments.file), 3)
    time, dout, swing = data.T
    supply = corner_parameter("vdd", arguments.vdd)
    first_fall = arguments.clock_delay + PERIOD / 2 + arguments.skip * PERIOD
    bits = measure.sample_bits(time, dout, first_fall, PERIOD, arguments.cycles, supply / 2)
    value = measure.sndr(bits, 1 / PERIOD, arguments.band, arguments.tone)
    print(f"sndr_db = {value:.2f}")
    settled = time >= first_fall
    print(f"swing_peak_v = {float(abs(swing[settled]).max()):.4f}")


def settle(arguments):
    # columns: time, current
    time, current = measure.read_columns(run_folder_file(arguments.file), 2).T
    print(f"settle_ns = {measure.settle_time(time, current, arguments.start, least=arguments.least) * 1e9:.3f}")
    if arguments.print_final:
        print(f"{arguments.print_final} = {current[-1] * 1e6:.4f}")


def route_noise(name, routes=measure.NOISE_ROUTES):
    """Noise of each route in one print of the device shares, both in-band routes present."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise measure.MeasureError("SIGNOFF_NETLIST is not set, so the route patterns cannot be checked")
    values = measure.read_noise_contributions(run_folder_file(name))
    sums = measure.noise_routes(values, routes, required=measure.required_patterns(netlist, routes))
    for route in ("additive", "reference"):
        if route not in sums:
            raise measure.MeasureError(f"{name}: no device of the {route} route")
    return sums


def noise(arguments):
    routes = route_noise(arguments.file)
    high_routes = route_noise(arguments.high) if arguments.high else None
    for route in ("additive", "reference"):
        print(f"{route}_uvrms = {routes[route] * 1e6:.2f}")
    if high_routes:
        low, high = arguments.high_band
        # the route's power over the band, spread evenly: its root-mean-square density
        print(f"reference_hf_nv = {high_routes['reference'] / math.sqrt(high - low) * 1e9:.2f}")


def saturation(arguments):
    margins = measure.read_saturation(run_folder_file(arguments.file))
    ranked = sorted(margins.items(), key=lambda item: item[1][0] - item[1][1])
    # the smallest margins first, without an equals sign, since such a line would be a figure
    for device, (vds, vdss) in ranked[:arguments.list]:
        print(f"margin {(vds - vdss) * 1e3:8.1f} mV  {device}  vds {vds:.4f} V  vdsat {vdss:.4f} V")
    device, (vds, vdss) = ranked[0]
    print(f"least margin at {device}")
    print(f"margin_mv = {(vds - vdss) * 1e3:.1f}")


def fullscale(arguments):
    resistance, reference, currents = measure.read_fullscale(run_folder_file(arguments.file))
    print(f"r1 {resistance:.2f} ohm  vref {reference:.4f} V")
    errors = []
    for (level, decision), current in sorted(currents.items()):
        error = current * resistance / (1.5 * reference) - 1
        errors.append(error)
        print(f"level {level:.3f} V  decision {decision:4s}  i_d {current * 1e6:8.4f} uA  error {error * 100:+.3f} %")
    print(f"error_pct = {max(abs(error) for error in errors) * 100:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post.py")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("pm", help="phase margin of a wrdata loop gain")
    command.add_argument("file")
    add_log_option(command)
    command.set_defaults(run=phase_margin)

    command = commands.add_parser("wake", help="valid time and bitstream mean after wake-up")
    command.add_argument("file")
    command.add_argument("--clock-delay", type=float, required=True)
    command.add_argument("--cycles", type=int, default=100)
    command.add_argument("--int-release", type=int, default=24)
    command.add_argument("--vin", type=float)
    command.add_argument("--vdd", type=float)
    add_log_option(command)
    command.set_defaults(run=wake)

    command = commands.add_parser("sine", help="SNDR of the bitstream")
    command.add_argument("file")
    command.add_argument("--clock-delay", type=float, required=True)
    command.add_argument("--skip", type=int, required=True)
    command.add_argument("--cycles", type=int, default=2048)
    command.add_argument("--tone", type=float, required=True)
    command.add_argument("--band", type=float, default=500e3)
    command.add_argument("--vdd", type=float)
    add_log_option(command)
    command.set_defaults(run=sine)

    command = commands.add_parser("settle", help="start-up time of a current to 1 % of its final value")
    command.add_argument("file")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--least", type=float, required=True)
    command.add_argument("--print-final", help="also print the final value in micro units under this name")
    add_log_option(command)
    command.set_defaults(run=settle)

    command = commands.add_parser("noise", help="in-band noise of each route from the device shares")
    command.add_argument("file")
    command.add_argument("--high", help="the device shares of a second band, for the reference density")
    command.add_argument("--high-band", type=float, nargs=2, default=(10e6, 25e6))
    add_log_option(command)
    command.set_defaults(run=noise)

    command = commands.add_parser("saturation", help="smallest v_ds less v_dsat of a list of devices")
    command.add_argument("file")
    command.add_argument("--list", type=int, default=8, help="how many of the smallest margins to print")
    add_log_option(command)
    command.set_defaults(run=saturation)

    command = commands.add_parser("fullscale", help="largest error of the dac current against 1.5 vref / r1")
    command.add_argument("file")
    add_log_option(command)
    command.set_defaults(run=fullscale)

    arguments = parser.parse_args(argv)
    try:
        if arguments.log:
            check_operating_point(run_folder_file(arguments.log))
        arguments.run(arguments)
    except measure.MeasureError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
