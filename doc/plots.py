"""Datasheet plots from the run folder that `signoff run signoff/alsbiq.toml` leaves.

python3 doc/plots.py [FOLDER] writes doc/spectrum.png from the sine bench at typ,
doc/wake.png from the wake bench at typ, vin = 0.5 FS, and doc/noise.png from the noise spectra
in the block-parameter file of the model bench at typ. FOLDER defaults to
build/signoff/alsbiq/spec; the PNG files are generated and not edited by hand.
"""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import post  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff", "alsbiq", "spec")


def spectrum(folder, output):
    time, dout, _ = measure.read_columns(os.path.join(folder, "sine.txt"), 3).T
    first_fall = 5.05e-9 + post.PERIOD / 2 + 64 * post.PERIOD
    bits = measure.sample_bits(time, dout, first_fall, post.PERIOD, 2048, 0.6)
    value = measure.sndr(bits, 1 / post.PERIOD, 500e3, 97.65625e3)

    power = measure.power_spectrum(bits)
    power /= power.max()
    frequency = np.fft.rfftfreq(bits.size, post.PERIOD)

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.7)
    axes.axvline(500e3, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone at 0)")
    axes.set_title(f"-6 dBFS tone, 2048 cycles, typ, core extracted: SNDR {value:.1f} dB in 500 kHz",
                   fontsize=9)
    axes.set_ylim(-120, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def wake(folder, output):
    data = measure.read_columns(os.path.join(folder, "wake.txt"), 6)
    time, pd, valid, dout, _, common_mode = data.T
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    axes[0].plot(time * 1e6, pd, label="pd", linewidth=0.8)
    axes[0].plot(time * 1e6, valid, label="valid", linewidth=0.8)
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].plot(time * 1e6, dout, linewidth=0.5)
    axes[1].set_ylabel("dout (V)", fontsize=8)
    axes[2].plot(time * 1e6, common_mode, linewidth=0.8)
    axes[2].set_ylabel("virtual ground\ncommon mode (V)", fontsize=8)
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("wake-up at typ, vin = 0.5 FS, core extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def noise(folder, output):
    with open(os.path.join(folder, "params.json")) as handle:
        table = json.load(handle)["noise"]
    frequency = np.array(table["frequency_hz"])
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for name, label in (("additive_v2_hz", "additive route"), ("reference_v2_hz", "reference route")):
        density = np.sqrt(np.array(table[name])) * 1e9
        axes.loglog(frequency, density, label=label, linewidth=0.8)
    axes.axvline(500e3, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred (nV/sqrt(Hz))")
    axes.set_title("input-referred noise, .noise with the decision held, typ, core extracted",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    runs = argv[1] if len(argv) > 1 else RUNS
    spectrum(os.path.join(runs, "sine", "typ"), os.path.join(ROOT, "doc", "spectrum.png"))
    wake(os.path.join(runs, "wake", "typ_vin_0.5"), os.path.join(ROOT, "doc", "wake.png"))
    noise(os.path.join(runs, "model", "typ"), os.path.join(ROOT, "doc", "noise.png"))


if __name__ == "__main__":
    main(sys.argv)
