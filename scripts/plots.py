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
    path = os.path.join(RUNS.format(bench="whole", folder="tt_1v80_27c_f_lo_958000000.0"), "whole.dat")
    data = spectrum.read_wrdata(path)
    time = data["time"]
    start = time[-1] - tones.WINDOW
    points = 4000
    grid = start + tones.WINDOW * np.arange(points) / points
    signal = (np.interp(grid, time, data["bb_ip"] - data["bb_in"])
              + 1j * np.interp(grid, time, data["bb_qp"] - data["bb_qn"]))
    # the tones hold no whole periods in the window, so a Hann taper keeps their skirts low
    taper = np.hanning(points)
    bins = np.fft.fftshift(np.fft.fft(signal * taper)) / taper.sum()
    frequency = np.fft.fftshift(np.fft.fftfreq(points, tones.WINDOW / points)) / 1e6
    keep = np.abs(frequency) <= 60
    level = 20 * np.log10(np.maximum(np.abs(bins[keep]), 1e-9))

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(frequency[keep], level, lw=0.8)
    for offset, label in ((2, "wanted"), (-2, "image"), (-45, "transmit")):
        index = np.argmin(np.abs(frequency - offset))
        axis.annotate(label, (offset, 20 * math.log10(abs(bins[index]))), textcoords="offset points",
                      xytext=(4, 6), fontsize=8)
    axis.set_xlabel("baseband frequency in I + jQ (MHz)")
    axis.set_ylabel("level (dBV)")
    axis.set_title("whole, tt_1v80_27c, f_lo 958 MHz, schematic", fontsize=9)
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
    gain.set_title("tia_loop, tt_1v80_27c, schematic", fontsize=9)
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
