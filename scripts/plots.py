"""Writes the datasheet plots in doc/plots from the runs of the last `signoff run`.

Generated files: doc/plots/baseband_spectrum.png, tia_loop_gain.png, iip2_draws.png, iip2_code.png,
gain_rejection.png and s11.png, by `make plots` after `signoff run signoff/devrix.toml`. A single plot
can be written from the folder of one `signoff sim` run, for example
python3 scripts/plots.py build/signoff/devrix.sim.tia_loop tia_loop_gain
"""

import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from devrix import blocks, im2, levels, model, model_bench, spectrum, tones, whole  # noqa: E402

RUN_ROOT = "build/signoff/devrix"
RUNS = RUN_ROOT + "/spec/{bench}/{folder}"
VALUES = RUN_ROOT + "/spec/values.csv"
CORNERS = ("tt_1v80_27c", "ss_1v70_m30c", "ff_1v90_85c")
MODEL_TT = RUNS.format(bench="model", folder="tt_1v80_27c_f_lo_958000000.0")
PLOTS = ("baseband_spectrum", "tia_loop_gain", "iip2_draws", "iip2_code", "gain_rejection", "s11")
F_LO = levels.LO_FREQUENCY


def use_runs(root):
    global RUNS, VALUES, MODEL_TT
    RUNS = root + "/spec/{bench}/{folder}"
    VALUES = root + "/spec/values.csv"
    MODEL_TT = RUNS.format(bench="model", folder="tt_1v80_27c_f_lo_958000000.0")


def baseband_spectrum(out):
    """Each baseband tone of the plan in I + jQ, at positive and negative frequency, from the tone fit."""
    path = os.path.join(RUNS.format(bench="whole", folder="tt_1v80_27c_f_lo_958000000.0"), "whole.dat")
    data = spectrum.read_wrdata(path)
    f_lo = F_LO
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
                       ("cm_off", "common mode, set B off"), ("cm_on", "common mode, set B on")):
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


def sampled(row):
    """Values of a sampled row by corner, in sample order, from the run's values.csv."""
    found = {corner: {} for corner in CORNERS}
    with open(VALUES) as handle:
        for record in csv.DictReader(handle):
            match = re.match(r"(\S+) f_lo=\S+ sample (\d+)$", record["where"])
            if record["row"] == row and match and match.group(1) in found:
                found[match.group(1)][int(match.group(2))] = float(record["value"])
    return {corner: [values[key] for key in sorted(values)] for corner, values in found.items()}


def iip2_draws(out):
    before, after = sampled("iip2_untrimmed"), sampled("iip2_trimmed_dbm")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for offset, (corner, colour) in enumerate(zip(CORNERS, ("C0", "C3", "C2"))):
        draws = np.arange(len(after[corner])) + 1 + 0.2 * (offset - 1)
        axis.plot(draws, before[corner], "o", mfc="none", color=colour, ms=4, label=f"{corner}, codes 64, 64")
        axis.plot(draws, after[corner], "o", color=colour, ms=4, label=f"{corner}, trimmed")
    axis.axhline(55, color="k", lw=0.8, ls="--")
    axis.set_xlabel("mismatch draw")
    axis.set_ylabel("IIP2 at 45 MHz offset (dBm)")
    axis.set_title("joint trim, code pair found at 27 C and 1.8 V, held at the corner (model)", fontsize=9)
    axis.legend(fontsize=6, ncol=3, loc="lower center")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "iip2_draws.png"))


def transistor_iip2(folder, condition, window=tones.WINDOW, extra=()):
    """IIP2 of each channel from a two-tone run, referred to the input by the model bench's own transient gain."""
    data = im2.read(os.path.join(folder, "im2.dat"))
    found = im2.blockers(data, window)
    tone = (found["far"]["dbm"] + found["near"]["dbm"]) / 2
    products = im2.signed_im2(data, window, extra=extra)
    gains = dict(whole.figures(spectrum.read_columns(os.path.join(MODEL_TT, "whole", "whole.dat"), whole.COLUMNS)))
    port = abs(model.port_voltage(condition, F_LO, model.WANTED))
    return {quad: 2 * tone - model.dbm(abs(products[quad]) / 10 ** (gains[f"gain_{quad}_db"] / 20) / port)
            for quad in model.QUAD_PHASE}


# each channel along the code pairs that drive it: I along (c, c), Q along (c, 127 - c)
DRIVEN = {"i": lambda code: (code, code), "q": lambda code: (code, 127 - code)}


def iip2_code(out):
    condition = blocks.read_condition(os.path.join(MODEL_TT, "corner"))
    codes = np.arange(0, 128)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for quad, style in (("i", "-"), ("q", ":")):
        curve = []
        for code in codes:
            trim = dict(zip(model.QUAD_PHASE, (float(condition["ladders"][name][value])
                                               for name, value in zip(model.QUAD_PHASE, DRIVEN[quad](code)))))
            curve.append(min(model.iip2_dbm(condition, trim, F_LO)[quad], 120.0))
        label = "model, I at (c, c)" if quad == "i" else "model, Q at (c, 127 - c)"
        axis.plot(codes, curve, lw=1.0, color="C0", ls=style, label=label)
    for quad, colour in (("i", "C1"), ("q", "C2")):
        for pair in model_bench.PAIRS:
            if pair != model_bench.FLOOR_PAIR and pair != model_bench.DRIVES[quad]:
                continue
            length = model_bench.FLOOR_RUN if pair == model_bench.FLOOR_PAIR else model_bench.SPLIT_RUN
            folder = os.path.join(MODEL_TT, "im2_codes_{}_{}".format(*pair))
            value = transistor_iip2(folder, condition, length["window"], length["extra"])[quad]
            axis.plot(pair[0], value, "o", color=colour, ms=5,
                      label=f"transistors, {quad.upper()}" if pair == model_bench.FLOOR_PAIR else None)
    axis.axhline(55, color="k", lw=0.8, ls="--")
    axis.set_xlabel("trim code c")
    axis.set_ylabel("IIP2 at 45 MHz offset (dBm)")
    axis.set_title("model bench, tt_1v80_27c, no mismatch, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "iip2_code.png"))


def gain_rejection(out):
    condition = blocks.read_condition(os.path.join(MODEL_TT, "corner"))
    trim = {quad: float(condition["ladders"][quad][64]) for quad in model.QUAD_PHASE}
    offsets = np.concatenate([np.linspace(-60e6, -2e6, 59), np.linspace(2e6, 10e6, 9)])
    gains = [model.gain_db(condition, trim, F_LO, offset)["i"] for offset in offsets]
    values = whole.figures(spectrum.read_columns(os.path.join(MODEL_TT, "whole", "whole.dat"), whole.COLUMNS))
    wanted = dict(values)["gain_i_db"]
    rejection = [value for name, value in values if name == "tx_rejection_db"][0]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(offsets / 1e6, gains, lw=1.0, label="model")
    axis.plot([2, -45], [wanted, wanted - rejection], "o", color="C3", label="whole-chain transient")
    axis.set_xlabel("RF offset from f_lo (MHz)")
    axis.set_ylabel("gain to I (dB)")
    axis.set_title("gain against offset, tt_1v80_27c, f_lo 958 MHz, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "gain_rejection.png"))


def s11(out):
    condition = blocks.read_condition(os.path.join(MODEL_TT, "corner"))
    lna = condition["lna"]
    band = (lna["frequency"] >= 925e6) & (lna["frequency"] <= 960e6)
    reflection = 20 * np.log10(np.abs(2 * lna["port"][band] - 1))
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    axis.plot(lna["frequency"][band] / 1e6, reflection, lw=1.0, label="LNA into a resistive load, .ac")
    for f_lo in (927e6, 958e6):
        folder = RUNS.format(bench="whole", folder=f"tt_1v80_27c_f_lo_{f_lo:.1f}")
        values = whole.figures(spectrum.read_columns(os.path.join(folder, "whole.dat"), whole.COLUMNS))
        for name, value in values:
            probe = re.match(r"s11_(\d+)mhz_db", name)
            if probe:
                axis.plot(int(probe.group(1)), value, "o", color="C3")
    axis.plot([], [], "o", color="C3", label="whole-chain transient probes")
    axis.axhline(-10, color="k", lw=0.8, ls="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("input match, tt_1v80_27c", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "s11.png"))


def main(argv):
    if argv:
        use_runs(argv[0])
    names = argv[1:] or PLOTS
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise SystemExit(f"no plot named {', '.join(unknown)}; plots are {', '.join(PLOTS)}")
    out = "doc/plots"
    os.makedirs(out, exist_ok=True)
    for name in names:
        globals()[name](out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
