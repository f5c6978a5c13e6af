"""Settling time of the TIA output common modes with the LO running, read through a box filter.

The outputs carry LO ripple of about the settling band, so the common mode is averaged over ten LO
periods before it is compared with its final level.
"""

import os
import sys

import numpy as np

from devrix import spectrum

BAND = 0.01
VCM = 0.5
NEAR_VCM = 0.05
FINAL_WINDOW = 0.5e-6
STEP = 10e-12


def settle_time(time, common_mode, f_lo, periods=10):
    time = np.asarray(time, dtype=float)
    end = time[-1]
    final = spectrum.mean(time, common_mode, end - FINAL_WINDOW, FINAL_WINDOW)
    if abs(final - VCM) >= NEAR_VCM:
        return end, final
    grid = np.arange(time[0], end, STEP)
    samples = np.interp(grid, time, common_mode)
    width = max(1, int(round(periods / f_lo / STEP)))
    smooth = np.convolve(samples, np.ones(width) / width, mode="valid")
    window_ends = grid[width - 1:]
    outside = np.nonzero(np.abs(smooth - final) > BAND)[0]
    if outside.size == 0:
        return float(window_ends[0]), final
    return float(window_ends[outside[-1]]), final


COLUMNS = ("time", "flo", "out_ip", "out_in", "out_qp", "out_qn")


def figures(data):
    """Settling time of each TIA, and the larger distance of a final level from vcm."""
    rows = []
    errors = []
    for channel in ("i", "q"):
        common_mode = (data[f"out_{channel}p"] + data[f"out_{channel}n"]) / 2
        settle, final = settle_time(data["time"], common_mode, data["flo"][0] * 1e9)
        rows.append(("settle_us", settle * 1e6))
        rows.append((f"final_offset_{channel}_mv", (final - VCM) * 1e3))
        errors.append(abs(final - VCM) * 1e3)
    rows.append(("cm_error_mv", max(errors)))
    return rows


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
    return spectrum.report("settle", lambda: figures(spectrum.read_columns(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
