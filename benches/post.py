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


def noise(arguments):
    values = measure.read_noise_contributions(run_folder_file(arguments.file))
    routes = measure.noise_routes(values)
    for route in ("additive", "reference"):
        print(f"{route}_uvrms = {routes.get(route, 0.0) * 1e6:.2f}")
    if arguments.high:
        low, high = arguments.high_band
        values = measure.read_noise_contributions(run_folder_file(arguments.high))
        routes = measure.noise_routes(values)
        if "reference" not in routes:
            raise measure.MeasureError(f"{arguments.high}: no device of the reference route")
        # the route's power over the band, spread evenly: its root-mean-square density
        print(f"reference_hf_nv = {routes['reference'] / math.sqrt(high - low) * 1e9:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post.py")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("pm", help="phase margin of a wrdata loop gain")
    command.add_argument("file")
    command.set_defaults(run=phase_margin)

    command = commands.add_parser("wake", help="valid time and bitstream mean after wake-up")
    command.add_argument("file")
    command.add_argument("--clock-delay", type=float, required=True)
    command.add_argument("--cycles", type=int, default=100)
    command.add_argument("--int-release", type=int, default=24)
    command.add_argument("--vin", type=float)
    command.add_argument("--vdd", type=float)
    command.set_defaults(run=wake)

    command = commands.add_parser("sine", help="SNDR of the bitstream")
    command.add_argument("file")
    command.add_argument("--clock-delay", type=float, required=True)
    command.add_argument("--skip", type=int, required=True)
    command.add_argument("--cycles", type=int, default=2048)
    command.add_argument("--tone", type=float, required=True)
    command.add_argument("--band", type=float, default=500e3)
    command.add_argument("--vdd", type=float)
    command.set_defaults(run=sine)

    command = commands.add_parser("settle", help="start-up time of a current to 1 % of its final value")
    command.add_argument("file")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--least", type=float, required=True)
    command.add_argument("--print-final", help="also print the final value in micro units under this name")
    command.set_defaults(run=settle)

    command = commands.add_parser("noise", help="in-band noise of each route from the device shares")
    command.add_argument("file")
    command.add_argument("--high", help="the device shares of a second band, for the reference density")
    command.add_argument("--high-band", type=float, nargs=2, default=(10e6, 25e6))
    command.set_defaults(run=noise)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except measure.MeasureError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
