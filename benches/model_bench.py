"""The loop model at one corner, on block parameters simulated at that corner.

Run by signoff as a command bench. It prints the block figures, then the SNDR of three -6 dBFS
tones near 100, 200 and 400 kHz on one fixed 16384-cycle record, each with its own fixed seed,
with the noise of both routes, the comparator's and the clock jitter: sndr_db is the worst of the
three (the specification's row) and sndr_mean_db their mean (the project's row). With every noise
source off it prints the worst tone again (sndr_noiseless_db) and the figure on the transistor
sine's records (sine_record_noiseless_db for 2048 cycles, sine_long_record_noiseless_db for 4096,
the same tone and 64 cycles skipped), and the peak differential amplifier output of the noisy runs.
"""
import argparse
import os
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.dirname(BENCHES))

import measure  # noqa: E402
import model_blocks  # noqa: E402

# a loop that runs away or sticks at one decision has no tone, and the model gives it minus
# infinity; it is printed at this floor so that the row reads it as the failure it is
FLOOR_DB = -100.0

# the transistor sine benches: bin 4 of 2048 cycles (97.66 kHz) and bin 8 of 4096, 64 cycles skipped
SINE_RECORDS = (("sine_record_noiseless_db", 4, 2048), ("sine_long_record_noiseless_db", 8, 4096))
SINE_SKIP = 64


def shown(value):
    return max(value, FLOOR_DB)


def tone_lines(noisy, noiseless):
    """The printed lines of the three tones, with and without noise, in the order given."""
    import model

    worst, mean = model.worst_and_mean([tone.sndr_db for tone in noisy])
    lines = [f"sndr_{round(tone.tone_hz / 1e3):d}k_db = {shown(tone.sndr_db):.2f}" for tone in noisy]
    lines += [f"sndr_db = {shown(worst):.2f}", f"sndr_mean_db = {shown(mean):.2f}"]
    lines.append(f"sndr_noiseless_db = {shown(model.worst_and_mean([t.sndr_db for t in noiseless])[0]):.2f}")
    lines.append(f"swing_peak_v = {max(tone.peak_output_v for tone in noisy):.4f}")
    return lines


def main(argv=None):
    argparse.ArgumentParser(prog="model_bench.py").parse_args(argv)

    import model

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set")
        params = model.load(model_blocks.write_params(folder, "params.json"))
        lines = tone_lines(model.three_tones(params), model.three_tones(params, noise=False))
        for name, tone_bin, cycles in SINE_RECORDS:
            figure = model.tone(params, -6, tone_bin, cycles, noise=False, settle=SINE_SKIP).sndr_db
            lines.append(f"{name} = {shown(figure):.2f}")
    except (measure.MeasureError, model.ModelError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
