import math

import pytest

from devrix import joint

# I on the sum of the codes and Q on their difference, null at (70.4, 58.2)
NULL = (70.4, 58.2)
LEVERS = {"i": (0.035e-3 * (0.46 - 0.89j), 0.035e-3 * (0.46 - 0.89j)),
          "q": (-0.037e-3 * (0.52 - 0.85j), 0.037e-3 * (0.52 - 0.85j))}


def linear(code_i, code_q, quadrature=None):
    quadrature = quadrature or {}
    return {channel: b * (code_i - NULL[0]) + c * (code_q - NULL[1]) + quadrature.get(channel, 0)
            for channel, (b, c) in LEVERS.items()}


def runs(pairs=joint.PAIRS, quadrature=None):
    return {pair: linear(*pair, quadrature) for pair in pairs}


def test_the_fit_returns_the_levers():
    fitted = joint.fit(runs())
    for channel, (b, c) in LEVERS.items():
        assert fitted[channel]["b"] == pytest.approx(b, abs=1e-12)
        assert fitted[channel]["c"] == pytest.approx(c, abs=1e-12)
        assert fitted[channel]["rms"] == pytest.approx(0.0, abs=1e-12)


def test_the_null_pair_of_a_linear_case():
    solved = joint.solve(runs())
    assert solved["null"] == pytest.approx(NULL, abs=1e-6)
    assert abs(solved["residual"]["i"]) < 1e-12 and abs(solved["residual"]["q"]) < 1e-12
    # the columns of the lever matrix split into the two channels' lever sizes
    assert solved["condition"] == pytest.approx(abs(LEVERS["q"][1]) / abs(LEVERS["i"][0]), rel=1e-6)


def test_a_part_in_quadrature_stays_as_the_residual():
    # the i levers lie along 0.46 - 0.89j, so 0.89 + 0.46j is at right angles to them
    part = 0.2e-3 * (0.89 + 0.46j)
    solved = joint.solve(runs(quadrature={"i": part}))
    assert abs(solved["residual"]["i"]) == pytest.approx(0.2e-3, rel=0.05)
    assert abs(solved["residual"]["q"]) < 0.05 * 0.2e-3
    assert solved["null"] == pytest.approx(NULL, abs=0.5)


def test_every_run_counts_in_the_fit():
    pairs = joint.PAIRS + ((0, 127),)
    every = runs(pairs)
    every[0, 127] = {channel: value + 1e-3 for channel, value in every[0, 127].items()}
    fitted = joint.fit(every)
    assert fitted["i"]["rms"] > 0.1e-3


@pytest.mark.parametrize("ordered", [False, True])
def test_pick_keeps_the_best_neighbour_in_either_order(ordered):
    looked = []

    def measure(code_i, code_q):
        looked.append((code_i, code_q))
        values = linear(code_i, code_q)
        # a neighbour that the line does not foresee is the best one
        if (code_i, code_q) == (71, 57):
            return {channel: value * 0.01 for channel, value in values.items()}
        return values

    first = runs()
    if ordered:
        first = dict(reversed(list(first.items())))
    best, solved, seen = joint.pick(measure, first)
    assert best == (71, 57)
    assert set(looked) == {(code_i, code_q) for code_i in (69, 70, 71) for code_q in (57, 58, 59)}
    assert set(first) <= set(seen)


@pytest.mark.parametrize("target, expected", [((70.6, 58.2), (71, 58)), ((69.6, 58.7), (70, 59))])
def test_pick_takes_the_lower_cost_of_two_neighbours(target, expected):
    def measure(code_i, code_q):
        return {"i": (code_i - target[0]) * 1e-3 + 0j, "q": (code_q - target[1]) * 1e-3j}

    best, _, _ = joint.pick(measure, runs())
    assert best == expected


def test_a_null_outside_the_span_keeps_the_pick_inside():
    def measure(code_i, code_q):
        return linear(code_i - 90, code_q)

    best, solved, _ = joint.pick(measure, {pair: measure(*pair) for pair in joint.PAIRS})
    assert solved["null"][0] == pytest.approx(NULL[0] + 90, abs=1e-6)
    assert best[0] == 127


@pytest.mark.parametrize("broken", [
    {(64, 64): linear(64, 64), (127, 127): linear(127, 127)},
    {(64, 64): linear(64, 64), (127, 127): linear(127, 127), (0, 0): linear(0, 0)},
    {(64, 64): linear(64, 64), (127, 127): linear(127, 127), (127, 0): {"i": 0j}},
    {(64, 64): linear(64, 64), (127, 127): linear(127, 127), (127, 0): {"i": math.nan, "q": 0j}},
    {(64, 64): linear(64, 64), (127, 127): linear(127, 127), (127.5, 0): linear(127, 0)},
    [((64, 64), linear(64, 64))],
    {"64, 64": linear(64, 64), (127, 127): linear(127, 127), (127, 0): linear(127, 0)},
    {(64, 64): None, (127, 127): linear(127, 127), (127, 0): linear(127, 0)},
    {(64, 64, 0): linear(64, 64), (127, 127): linear(127, 127), (127, 0): linear(127, 0)},
])
def test_runs_that_cannot_be_fitted_fail(broken):
    with pytest.raises(joint.JointError):
        joint.solve(broken)


def test_an_ill_posed_lever_matrix_fails():
    # both outputs on the sum of the codes
    parallel = {pair: {"i": 1e-5 * (pair[0] + pair[1] - 128) + 0j, "q": 1e-5 * (pair[0] + pair[1] - 128) + 0j}
                for pair in joint.PAIRS}
    with pytest.raises(joint.JointError):
        joint.solve(parallel)
