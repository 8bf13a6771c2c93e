"""Bitstream means of the loop model against the transistors at -0.5, 0 and +0.5 FS.

Run by signoff as a command bench at one corner: the whole macro on transistors (the wake deck,
run on for 200 cycles after valid) and the loop model with the block parameters simulated at the
same corner.
"""
import argparse
import os
import re
import subprocess
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)

import measure  # noqa: E402
import model_blocks  # noqa: E402
import post  # noqa: E402

INPUTS = (-0.5, 0.0, 0.5)
CYCLES = 200

# the model starts from the reset state at release, which comes 8 cycles before valid
RELEASE_TO_VALID = 8

# valid rises at the 32nd clock edge after release, then 200 cycles and some spare
STOP = 100e-9 + (32 + CYCLES + 10) * post.PERIOD
CLOCK_DELAY = 5.05e-9


def figure_name(vin):
    return {-0.5: "minus_half", 0.0: "zero", 0.5: "plus_half"}[vin]


def largest_difference(first, second):
    """Largest absolute difference of two equally long lists of means."""
    if len(first) != len(second) or not first:
        raise measure.MeasureError("the lists of means differ in length or are empty")
    return max(abs(a - b) for a, b in zip(first, second))


def whole_macro_deck(vin, header, netlist, top):
    """The wake deck with this corner's header and cells, run on to STOP."""
    with open(os.path.join(BENCHES, "wake.sp")) as handle:
        text = handle.read()
    replacements = [
        (r"^\.include \$ROOT/cells/alsbiq\.spice$",
         f".include {header}\n.include {netlist}\n.include {top}"),
        (r"^\.include \$ROOT/benches/macro\.inc$", f".include {os.path.join(BENCHES, 'macro.inc')}"),
        (r"^\.param vin=0 release=100n$", f".param vin={vin} release=100n"),
        (r"^tran 0\.5n 2\.9u$", f"tran 0.5n {STOP:.4g}"),
    ]
    for pattern, value in replacements:
        text, count = re.subn(pattern, lambda match: value, text, flags=re.MULTILINE)
        if count != 1:
            raise measure.MeasureError(f"benches/wake.sp: no single line matches {pattern}")
    return text


def resolved_top(folder):
    """cells/alsbiq.spice with the project root written into the sequencer's path."""
    with open(os.path.join(ROOT, "cells", "alsbiq.spice")) as handle:
        text = handle.read()
    if "$ROOT" not in text:
        raise measure.MeasureError("cells/alsbiq.spice no longer names $ROOT")
    path = os.path.join(folder, "alsbiq.spice")
    with open(path, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    return path


def transistor_mean(vin, folder, header, netlist, top, supply):
    run = os.path.join(folder, f"vin_{figure_name(vin)}")
    os.makedirs(run, exist_ok=True)
    model_blocks.Simulator(run, header, netlist)
    deck = os.path.join(run, "agree.sp")
    with open(deck, "w") as handle:
        handle.write(whole_macro_deck(vin, header, netlist, top))
    with open(os.path.join(run, "agree.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed at vin {vin} FS, see {run}/agree.log")

    time, pd, valid, dout, _, _ = measure.read_columns(os.path.join(run, "wake.txt"), 6).T
    _, _, bits = post.bits_after_valid(time, pd, valid, dout, supply, CLOCK_DELAY, CYCLES)
    return measure.bitstream_mean(bits)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="agree.py")
    parser.add_argument("--seed", type=int, default=7)
    arguments = parser.parse_args(argv)

    import model

    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (folder and header and netlist):
            raise measure.MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        supply = post.corner_parameter("vdd", None)
        params = model.load(model_blocks.write_params(folder, "params.json"))

        top = resolved_top(folder)
        transistor = [transistor_mean(vin, folder, header, netlist, top, supply) for vin in INPUTS]
        loop = [model.dc_mean(params, vin, cycles=CYCLES, skip=RELEASE_TO_VALID, seed=arguments.seed)
                for vin in INPUTS]
    except (measure.MeasureError, model.ModelError) as error:
        print(f"agree.py: {error}", file=sys.stderr)
        return 1

    for vin, ours, theirs in zip(INPUTS, loop, transistor):
        print(f"model_mean_{figure_name(vin)}_fs = {ours:.4f}")
        print(f"transistor_mean_{figure_name(vin)}_fs = {theirs:.4f}")
    print(f"mean_diff_fs = {largest_difference(loop, transistor):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
