"""The loop model at one corner, on block parameters simulated at that corner.

Run by signoff as a command bench. It prints the block figures, then the SNDR of a -6 dBFS tone
with the noise of both routes and the comparator (sndr_db, the specification's row), with every
noise source off (sndr_noiseless_db, for the comparison with the transistor spectrum), and the
peak differential amplifier output of the noisy run.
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench.py")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    import model

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set")
        params = model.load(model_blocks.write_params(folder, "params.json"))
        with_noise = model.tone(params, amplitude_dbfs=-6, noise=True, seed=arguments.seed)
        without_noise = model.tone(params, amplitude_dbfs=-6, noise=False)
    except (measure.MeasureError, model.ModelError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {max(with_noise.sndr_db, FLOOR_DB):.2f}")
    print(f"sndr_noiseless_db = {max(without_noise.sndr_db, FLOOR_DB):.2f}")
    print(f"swing_peak_v = {with_noise.peak_output_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
