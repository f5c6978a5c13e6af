"""TIA output common modes held with the LO running, from a short run of the chain slice.

The slice starts from its operating point with the slow nodes preset, so the common mode is read as
the mean over the last window of whole LO periods. It must agree with the mean over the window
before it, or the run has not settled and gives no figure.
"""

import sys

from devrix import settle, spectrum

WINDOW_PERIODS = 96
DRIFT = 0.1e-3


def held_level(time, common_mode, period):
    """Mean of the last window and its change from the window before."""
    window = WINDOW_PERIODS * period
    end = time[-1]
    if end - time[0] < 2 * window:
        raise spectrum.MeasurementError(f"the run is shorter than two windows of {WINDOW_PERIODS} LO periods")
    last = spectrum.mean(time, common_mode, end - window, window)
    before = spectrum.mean(time, common_mode, end - 2 * window, window)
    return last, last - before


def figures(data):
    if "flo" not in data:
        raise spectrum.MeasurementError("no LO frequency column flo")
    period = 1 / (data["flo"][0] * 1e9)
    rows, errors = [], []
    for name, positive, negative in settle.output_pairs(data):
        level, drift = held_level(data["time"], (data[positive] + data[negative]) / 2, period)
        if abs(drift) > DRIFT:
            raise spectrum.MeasurementError(
                f"common mode {name} moves {drift * 1e3:.2f} mV between its last two windows")
        rows.append((f"final_offset_{name}_mv", (level - settle.VCM) * 1e3))
        rows.append((f"cm_drift_{name}_mv", drift * 1e3))
        errors.append(abs(level - settle.VCM) * 1e3)
    rows.append(("cm_error_mv", max(errors)))
    return rows


def main(argv):
    path = spectrum.data_path(argv, "cm.dat")
    return spectrum.report("common_mode", lambda: figures(spectrum.read_wrdata(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
