"""Settling time of the TIA output common modes after a supply ramp.

One rule serves both start-up benches. The common mode, averaged over one LO period where the LO
runs, is fitted over the last 1.5 us of the run with a level and one exponential tail. The level is
the final common mode, which must lie within 50 mV of vcm. The common mode has settled once it stays
within 10 mV of that level; where the fitted tail still leaves the band at the end of the run, the
time is the tail's own crossing, beyond the run. A tail slower than the run itself has no final
level, and a common mode that departs from its fitted tail by more than the band still rings, so
both fail.
"""

import os
import re
import sys

import numpy as np

from devrix import spectrum

BAND = 0.01
VCM = 0.5
NEAR_VCM = 0.05
TAIL_WINDOW = 1.5e-6
STEP = 10e-12
TAUS = np.geomspace(10e-9, 100e-6, 241)


def smoothed(time, common_mode, box):
    """The common mode on a uniform grid, averaged over the box where there is one."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise spectrum.MeasurementError("time is too short or not monotonic")
    grid = np.arange(time[0], time[-1], STEP)
    samples = np.interp(grid, time, common_mode)
    width = max(1, int(round(box / STEP)))
    return grid[width - 1:], np.convolve(samples, np.ones(width) / width, mode="valid")


def tail_fit(time, values):
    """Level, amplitude and time constant of values = level + amplitude exp(-(t - t0) / tau)."""
    offset = time - time[0]
    if np.std(values) < 1e-4:
        return float(np.mean(values)), 0.0, 0.0
    best = None
    for tau in TAUS:
        basis = np.column_stack((np.ones_like(offset), np.exp(-offset / tau)))
        coefficients, residual = np.linalg.lstsq(basis, values, rcond=None)[:2]
        error = residual[0] if residual.size else np.sum((basis @ coefficients - values) ** 2)
        if best is None or error < best[0]:
            best = (error, coefficients[0], coefficients[1], tau)
    return best[1:]


def settle_time(time, common_mode, box=0.0):
    """Settling time and final level of one common mode; raises where the rule can't be met."""
    grid, values = smoothed(time, common_mode, box)
    end = grid[-1]
    if end - grid[0] <= TAIL_WINDOW:
        raise spectrum.MeasurementError(f"the run is no longer than the {TAIL_WINDOW * 1e6:.1f} us tail window")
    tail = grid >= end - TAIL_WINDOW
    final, amplitude, tau = tail_fit(grid[tail], values[tail])
    offset = grid[tail] - grid[tail][0]
    fitted = final + (amplitude * np.exp(-offset / tau) if tau > 0 else 0.0)
    departure = np.max(np.abs(values[tail] - fitted))
    if departure > BAND:
        raise spectrum.MeasurementError(
            f"common mode departs {departure * 1e3:.1f} mV from a settling tail in the last "
            f"{TAIL_WINDOW * 1e6:.1f} us, so it still rings or drifts")
    left_at_end = abs(amplitude) * np.exp(-TAIL_WINDOW / tau) if tau > 0 else 0.0
    if tau > end and abs(amplitude) > BAND:
        raise spectrum.MeasurementError(
            f"common mode has a tail of {tau * 1e6:.2f} us, slower than the {end * 1e6:.2f} us run")
    if abs(final - VCM) >= NEAR_VCM:
        raise spectrum.MeasurementError(
            f"common mode ends at {final * 1e3:.1f} mV, {abs(final - VCM) * 1e3:.1f} mV from vcm")
    if left_at_end > BAND:
        return float(end - TAIL_WINDOW + tau * np.log(abs(amplitude) / BAND)), float(final)
    outside = np.nonzero(np.abs(values - final) > BAND)[0]
    if outside.size == 0:
        return float(grid[0]), float(final)
    return float(grid[outside[-1]]), float(final)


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

    The box averages one LO period, which takes out the LO ripple and nothing slower, where the file
    has the LO frequency (flo, in GHz), and nothing where the LO is stopped.
    """
    box = 1 / (data["flo"][0] * 1e9) if "flo" in data else 0.0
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
