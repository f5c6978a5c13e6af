"""Writes the datasheet plots in doc/plots from the tt runs of the last `signoff run`.

Generated files: doc/plots/baseband_spectrum.png and doc/plots/tia_loop_gain.png, by `make plots`
after `signoff run signoff/devrix.toml`.
"""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from devrix import spectrum, tones  # noqa: E402

RUNS = "build/signoff/devrix/spec/{bench}/{folder}"


def baseband_spectrum(out):
    """Each baseband tone of the plan in I + jQ, at positive and negative frequency, from the tone fit."""
    path = os.path.join(RUNS.format(bench="whole", folder="tt_1v80_27c_f_lo_958000000.0"), "whole.dat")
    data = spectrum.read_wrdata(path)
    f_lo = 958e6
    offsets = [tone for tone in tones.baseband_tones(f_lo) if tone < 100e6]
    start = data["time"][-1] - tones.WINDOW
    fits = {channel: spectrum.tone_phasors(data["time"], data[f"bb_{channel}p"] - data[f"bb_{channel}n"],
                                           offsets, start, tones.WINDOW) for channel in ("i", "q")}
    frequency, level = [], []
    for index, offset in enumerate(offsets):
        i_tone, q_tone = fits["i"][index], fits["q"][index]
        for sign, component in ((1, (i_tone + 1j * q_tone) / 2), (-1, (np.conj(i_tone) + 1j * np.conj(q_tone)) / 2)):
            frequency.append(sign * offset / 1e6)
            level.append(20 * math.log10(max(abs(component), 1e-12)))

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.stem(frequency, level, bottom=-160, basefmt=" ")
    for offset, label in ((2, "wanted"), (-2, "image"), (-45, "transmit")):
        axis.annotate(label, (offset, level[frequency.index(offset)]), textcoords="offset points",
                      xytext=(4, 6), fontsize=8)
    axis.set_xlabel("baseband frequency in I + jQ (MHz)")
    axis.set_ylabel("level (dBV)")
    axis.set_title("whole, tt_1v80_27c, f_lo 958 MHz, extracted core", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "baseband_spectrum.png"))


def tia_loop_gain(out):
    path = os.path.join(RUNS.format(bench="tia_loop", folder="tt_1v80_27c"), "tia_loop.dat")
    data = spectrum.read_wrdata(path)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for key, label in (("dm_off", "differential, set B off"), ("dm_on", "differential, set B on"),
                       ("cm_off", "common mode, set B off")):
        gain.semilogx(data["frequency"], data[f"g_{key}"], lw=0.9, label=label)
        phase.semilogx(data["frequency"], data[f"p_{key}"], lw=0.9)
    gain.axhline(0, color="k", lw=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    gain.set_title("tia_loop, tt_1v80_27c, extracted core", fontsize=9)
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tia_loop_gain.png"))


def main():
    out = "doc/plots"
    os.makedirs(out, exist_ok=True)
    baseband_spectrum(out)
    tia_loop_gain(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
