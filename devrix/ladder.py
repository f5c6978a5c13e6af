"""Span, LSB and DNL of a trim ladder from out minus mid at every code."""

import sys

import numpy as np

from devrix import spectrum

CODES = 128


def transfer(code, difference):
    """LSB from the end points, and the DNL of each of the 127 steps in LSB."""
    code = np.asarray(code, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if code.shape != (CODES,) or difference.shape != (CODES,) or np.any(code != np.arange(CODES)):
        raise spectrum.MeasurementError(f"the ladder needs out minus mid at codes 0 to {CODES - 1}, in order")
    lsb = (difference[-1] - difference[0]) / (CODES - 1)
    if lsb <= 0:
        raise spectrum.MeasurementError("out minus mid does not rise from code 0 to the last code")
    return lsb, np.diff(difference) / lsb - 1


def figures(code, difference, suffix=""):
    """dnl_lsb is printed at both extremes, so that a row judges the lowest and the highest step."""
    lsb, dnl = transfer(code, difference)
    return [
        (f"span{suffix}_mv", lsb * CODES * 1e3),
        (f"lsb{suffix}_mv", lsb * 1e3),
        (f"midscale{suffix}_mv", difference[CODES // 2] * 1e3),
        (f"dnl_low{suffix}_lsb", float(dnl.min())),
        (f"dnl_high{suffix}_lsb", float(dnl.max())),
        ("dnl_lsb", float(dnl.min())),
        ("dnl_lsb", float(dnl.max())),
    ]


def main(argv):
    path = spectrum.data_path(argv, "ladder.dat")

    def compute():
        data = spectrum.read_columns(path, ("code", "diff"))
        return figures(data["code"], data["diff"])

    return spectrum.report("ladder", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
