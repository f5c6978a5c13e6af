"""Settling time of the TIA output common modes after a supply ramp.

One rule serves both start-up benches: the common mode, averaged over ten LO periods where the LO
runs, is settled once it stays within 10 mV of its own final level (the mean of the last 0.5 us),
and that final level must lie within 50 mV of vcm. A run that ends before the rule is met has no
settling time, and fails.
"""

import os
import re
import sys

import numpy as np

from devrix import spectrum

BAND = 0.01
VCM = 0.5
NEAR_VCM = 0.05
FINAL_WINDOW = 0.5e-6
STEP = 10e-12
LO_PERIODS = 10


def settle_time(time, common_mode, box=0.0):
    """Last time the box-averaged common mode lies outside the band around its final level.

    Returns the time and the final level. Raises when the final level is far from vcm, or when the
    common mode still leaves the band inside the final window, because the run was too short to
    show settling.
    """
    time = np.asarray(time, dtype=float)
    end = time[-1]
    final = spectrum.mean(time, common_mode, end - FINAL_WINDOW, FINAL_WINDOW)
    if abs(final - VCM) >= NEAR_VCM:
        raise spectrum.MeasurementError(
            f"common mode ends at {final * 1e3:.1f} mV, {abs(final - VCM) * 1e3:.1f} mV from vcm")

    grid = np.arange(time[0], end, STEP)
    samples = np.interp(grid, time, common_mode)
    width = max(1, int(round(box / STEP)))
    smooth = np.convolve(samples, np.ones(width) / width, mode="valid")
    window_ends = grid[width - 1:]
    outside = np.nonzero(np.abs(smooth - final) > BAND)[0]
    if outside.size == 0:
        return float(window_ends[0]), final
    settled = float(window_ends[outside[-1]])
    if settled > end - FINAL_WINDOW:
        raise spectrum.MeasurementError(
            f"common mode still moves at {settled * 1e6:.2f} us, inside the final {FINAL_WINDOW * 1e6:.1f} us")
    return settled, final


def output_pairs(data):
    """Names of the differential outputs, out_<name>p with out_<name>n, in the file's order."""
    pairs = []
    for name in data:
        match = re.fullmatch(r"out_(\w*?)_?p", name)
        if match and name[:-1] + "n" in data:
            pairs.append((match.group(1), name, name[:-1] + "n"))
    if not pairs:
        raise spectrum.MeasurementError("no pair of output columns out_*p and out_*n")
    return pairs


def figures(data):
    """Settling time of each TIA, and the larger distance of a final level from vcm.

    The box averages ten LO periods where the file has the LO frequency (flo, in GHz) and nothing
    where the LO is stopped.
    """
    box = LO_PERIODS / (data["flo"][0] * 1e9) if "flo" in data else 0.0
    rows = []
    errors = []
    for name, positive, negative in output_pairs(data):
        common_mode = (data[positive] + data[negative]) / 2
        settle, final = settle_time(data["time"], common_mode, box)
        rows.append(("settle_us", settle * 1e6))
        rows.append((f"final_offset_{name}_mv", (final - VCM) * 1e3))
        errors.append(abs(final - VCM) * 1e3)
    rows.append(("cm_error_mv", max(errors)))
    return rows


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
    return spectrum.report("settle", lambda: figures(spectrum.read_wrdata(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
