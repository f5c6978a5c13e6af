"""Joint trim of both quads from the signed IM2 of both outputs at several code pairs.

Each output's IM2 is taken as linear in both codes, IM2 = a + b code_i + c code_q (complex), fitted
by least squares through every run. The null pair is the real code pair that minimises the sum of
the squared I and Q magnitudes of that fit. What is left of each output there lies in quadrature
with its levers, and no trim removes it.
"""

import math

import numpy as np

CHANNELS = ("i", "q")
PAIRS = ((64, 64), (127, 127), (127, 0))
LOWEST, HIGHEST = 0, 127
WELL_POSED = 10.0


class JointError(Exception):
    pass


def checked(runs):
    """The runs as a list of ((code_i, code_q), {channel: complex}), refusing what cannot be fitted."""
    if not isinstance(runs, dict):
        raise JointError("the runs must map code pairs to the IM2 of both outputs")
    result = []
    for pair, products in runs.items():
        try:
            codes = tuple(int(code) for code in pair)
            whole = len(codes) == 2 and all(code == float(value) for code, value in zip(codes, pair))
            values = {channel: complex(products[channel]) for channel in CHANNELS}
        except (TypeError, ValueError, KeyError) as error:
            raise JointError(f"the run at {pair!r} cannot be read: {error!r}") from error
        if not whole:
            raise JointError(f"{pair!r} is not a pair of codes")
        if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values.values()):
            raise JointError(f"the run at {pair} holds a value that is not finite")
        result.append((codes, values))
    if len(result) < 3:
        raise JointError(f"{len(result)} runs cannot fix an offset and two levers")
    return result


def fit(runs):
    """Offset and levers (a, b, c) of each output, per code, and the rms residual of the fit."""
    rows = checked(runs)
    design = np.array([[1.0, code_i, code_q] for (code_i, code_q), _ in rows])
    if np.linalg.matrix_rank(design) < 3:
        raise JointError("the code pairs lie on one line, which leaves a lever unknown")
    result = {}
    for channel in CHANNELS:
        measured = np.array([values[channel] for _, values in rows])
        coefficients = np.linalg.lstsq(design.astype(complex), measured, rcond=None)[0]
        error = measured - design @ coefficients
        result[channel] = {"a": complex(coefficients[0]), "b": complex(coefficients[1]),
                           "c": complex(coefficients[2]), "rms": float(np.sqrt(np.mean(abs(error) ** 2)))}
    return result


def levers(fitted):
    """Real matrix of both levers of both outputs, real and imaginary parts as rows."""
    return np.array([[part(fitted[channel][lever]) for lever in ("b", "c")]
                     for channel in CHANNELS for part in (np.real, np.imag)])


def condition_number(fitted):
    singular = np.linalg.svd(levers(fitted), compute_uv=False)
    return math.inf if singular[-1] == 0 else float(singular[0] / singular[-1])


def predicted(fitted, code_i, code_q):
    return {channel: fitted[channel]["a"] + fitted[channel]["b"] * code_i + fitted[channel]["c"] * code_q
            for channel in CHANNELS}


def cost(products):
    return sum(abs(products[channel]) ** 2 for channel in CHANNELS)


def solve(runs):
    """Fit, real null pair, each output's residual there and the lever matrix's condition number.

    Fails when the lever matrix is ill-posed, because the null pair then moves along a line.
    """
    fitted = fit(runs)
    number = condition_number(fitted)
    if not number <= WELL_POSED:
        raise JointError(f"the lever matrix has a condition number of {number:.3g}, above {WELL_POSED:g}")
    offsets = np.array([part(fitted[channel]["a"]) for channel in CHANNELS for part in (np.real, np.imag)])
    null = np.linalg.lstsq(levers(fitted), -offsets, rcond=None)[0]
    residual = predicted(fitted, *null)
    return {"fit": fitted, "null": (float(null[0]), float(null[1])), "residual": residual,
            "condition": number}


def neighbours(null):
    """Code pairs next to the null pair in both codes, within the span."""
    centre = [min(HIGHEST, max(LOWEST, int(round(code)))) for code in null]
    found = []
    for code_i in range(centre[0] - 1, centre[0] + 2):
        for code_q in range(centre[1] - 1, centre[1] + 2):
            if LOWEST <= code_i <= HIGHEST and LOWEST <= code_q <= HIGHEST:
                found.append((code_i, code_q))
    return found


def pick(measure, runs):
    """Production trim: the null pair of the runs, its neighbours measured, and the best pair kept.

    measure(code_i, code_q) returns the signed IM2 of both outputs. Returns the picked pair, the
    solve, and every run that was looked at.
    """
    looked = dict(runs)
    solved = solve(looked)
    for pair in neighbours(solved["null"]):
        if pair not in looked:
            looked[pair] = measure(*pair)
    checked(looked)
    nearby = neighbours(solved["null"])
    best = min(nearby, key=lambda pair: (cost(looked[pair]), pair))
    return best, solved, looked
