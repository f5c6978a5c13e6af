import math

import numpy as np
import pytest

from devrix import joint, model, model_bench

PERIOD = 1 / 958e6
CODES = np.arange(128)
LADDER = (CODES - 64) * 0.111e-3


def trapezoid(high=0.99, low=-0.36, edge=40e-12, samples=1024):
    time = np.linspace(0, PERIOD, samples, endpoint=False)
    rise = np.clip(time / edge, 0, 1)
    fall = np.clip((PERIOD / 4 + edge - time) / edge, 0, 1)
    wave = low + (high - low) * np.minimum(rise, fall)
    return wave - wave.mean()


def condition(shift=None, cm=84e-12, zin=0.0, output=1e-3 - 4e-3j, order=1):
    """Matched quads on ideal blocks; shift raises chosen set-A thresholds (V).

    Each gate conducts in the quarter of the period that its LO phase names, in the order of order.
    """
    shift = shift or {}
    wave = trapezoid()
    switches, waves = {}, {}
    for quad in model.QUAD_PHASE:
        for name, path in model.PATHS.items():
            switches[quad, name] = {"vt": 0.78 + shift.get((quad, name), 0.0), "beta": 0.135,
                                    "ron_b": 60.0, "rm": 45.0, "cm": cm}
            quarter = model.QUAD_PHASE[quad][path.lo]
            waves[quad, f"gate_a_{name}"] = np.roll(wave, order * quarter * wave.size // 4)
            waves[quad, f"gate_b_{name}"] = np.roll(wave, order * (quarter + 2) * wave.size // 4)
    frequency = np.linspace(2e6, 45e6, 44)
    tia = {"frequency": frequency}
    for quad in model.QUAD_PHASE:
        tia[quad] = {"zt": 8000 / (1 + 1j * frequency / 3.5e6), "zin": np.full(frequency.shape, zin, dtype=complex)}
    lna_frequency = np.linspace(913e6, 960e6, 48)
    return {
        "switches": switches, "ladders": {quad: LADDER for quad in model.QUAD_PHASE}, "codes": CODES,
        "mid": {quad: 0.7 for quad in model.QUAD_PHASE},
        "rf_offset": {quad: {"p": 0.5, "n": 0.5} for quad in model.QUAD_PHASE},
        "rf_feedback": {quad: {"p": 4000.0, "n": 4000.0} for quad in model.QUAD_PHASE},
        "tia": tia, "rf_capacitance": 0.0,
        "lna": {"frequency": lna_frequency, "current": np.full(48, 0.03 + 0j),
                "admittance": np.full(48, complex(output)), "port": np.full(48, 0.5 + 0j)},
        "gates": {"time": np.linspace(0, PERIOD, 1024, endpoint=False), "period": PERIOD, "waves": waves},
    }


HALF_P = ("pp", "np")
MATCHED = {"i": 0.0, "q": 0.0}


def test_above_a_sine():
    wave = np.sin(np.linspace(0, 2 * math.pi, 4000, endpoint=False))
    assert model.above(wave, 0.0) == pytest.approx(0.5, abs=1e-3)
    assert model.above(wave, 0.5) == pytest.approx((math.pi - 2 * math.asin(0.5)) / (2 * math.pi), abs=1e-3)
    assert model.above(wave, -0.5) == pytest.approx(1 - (math.pi - 2 * math.asin(0.5)) / (2 * math.pi), abs=1e-3)


def test_windows_of_the_trapezoid():
    path = model.paths(condition(), "i", 0.0)["pp"]
    level = 0.78 + 0.5 - 0.7
    wave = trapezoid()
    assert path["on"] == pytest.approx(model.above(wave, level))
    assert 0.2 < path["on"] < 0.25
    assert path["ra"] == pytest.approx(path["on"] / path["conductance"])


def test_both_halves_sit_on_the_ladder_mid():
    plain = condition()
    raised = condition()
    raised["mid"]["i"] = 0.71
    low, high = model.paths(plain, "i", 0.0), model.paths(raised, "i", 0.0)
    for name in model.PATHS:
        step = high[name]["conductance"] - low[name]["conductance"]
        assert step == pytest.approx(0.135 * low[name]["on"] * 0.01, rel=0.05)
    trimmed = model.paths(plain, "i", 0.01)
    assert trimmed["pp"]["conductance"] == pytest.approx(high["pp"]["conductance"])
    assert trimmed["pn"]["conductance"] == pytest.approx(low["pn"]["conductance"])


def test_switch_conductance_is_slope_times_mean_overdrive():
    wave = np.array([-1.0, 1.0, 1.0, -1.0])
    on, conductance = model.switch(wave, bias=0.7, threshold=0.6, channel=0.5, slope=0.2)
    assert conductance == pytest.approx(0.2 * (0.6 * 2) / 4)
    assert on == pytest.approx(0.4)


def test_available_power_of_the_emf():
    assert model.emf_of(-28) == pytest.approx(35.6e-3, rel=2e-3)
    assert model.dbm(model.emf_of(-13.5)) == pytest.approx(-13.5)


def test_interpolate_takes_the_conjugate_below_the_lo():
    frequency = np.array([1e6, 3e6])
    values = np.array([1 + 1j, 3 + 3j])
    assert model.interpolate(frequency, values, 2e6) == pytest.approx(2 + 2j)
    assert model.interpolate(frequency, values, -2e6) == pytest.approx(2 - 2j)


def test_matched_quads_make_no_im2():
    products = model.im2(condition(), MATCHED, 958e6, -28)
    assert abs(products["i"]) < 1e-12 and abs(products["q"]) < 1e-12


def test_im2_grows_with_the_square_of_the_tones():
    shifted = condition({("i", name): 2e-3 for name in HALF_P})
    low = abs(model.im2(shifted, MATCHED, 958e6, -30)["i"])
    high = abs(model.im2(shifted, MATCHED, 958e6, -20)["i"])
    assert high / low == pytest.approx(10, rel=1e-6)
    assert model.iip2_dbm(shifted, MATCHED, 958e6, -30)["i"] == pytest.approx(
        model.iip2_dbm(shifted, MATCHED, 958e6, -20)["i"])


def test_embedded_pole_of_the_drain():
    plain = condition(zin=0.0)
    path = model.paths(plain, "i", 0.0)["pp"]
    charge = path["ra"] + path["rm"]
    pole = (path["on"] / charge + path["on_b"] / (path["rb"] + path["rm"])) / (2 * math.pi * path["cm"])
    near = model.quad_response(plain, "i", 0.0, 1e3, 1.0)[1]["p"]
    far = model.quad_response(plain, "i", 0.0, 30e6, 1.0)[1]["p"]
    assert abs(far) / abs(near) == pytest.approx(1 / abs(1 + 1j * 30e6 / pole), rel=1e-3)


def test_a_larger_cm_rejects_more():
    small = model.rejection_db(condition(cm=60e-12), MATCHED, 958e6)["i"]
    large = model.rejection_db(condition(cm=100e-12), MATCHED, 958e6)["i"]
    assert large > small + 2


def test_window_phase_is_the_angle_of_its_centre():
    wave = np.zeros(1000)
    wave[100:300] = 1.0
    assert model.window_phase(wave, 0.5) == pytest.approx(-math.pi * 399 / 1000)
    assert model.window_phase(np.roll(wave, 250), 0.5) == pytest.approx(-math.pi * 399 / 1000 - math.pi / 2)


def test_paths_conduct_a_quarter_apart_in_lo_order():
    phases = {(quad, name): path["phase"] for quad in model.QUAD_PHASE
              for name, path in model.paths(condition(), quad, 0.0).items()}
    for quad, name in phases:
        quarter = model.QUAD_PHASE[quad][model.PATHS[name].lo]
        turn = np.exp(1j * (phases[quad, name] - phases["i", "pp"]))
        assert turn == pytest.approx(np.exp(-0.5j * math.pi * quarter), abs=1e-9)


PAIRS = ((64, 64), (127, 127), (127, 0), (0, 127))


def levers(setting):
    """Own and cross lever of each output, from the model at four code pairs."""
    runs = {pair: model.im2(setting, {"i": LADDER[pair[0]], "q": LADDER[pair[1]]}, 958e6, -22) for pair in PAIRS}
    fitted = joint.fit(runs)
    return {"i": (fitted["i"]["b"], fitted["i"]["c"]), "q": (fitted["q"]["c"], fitted["q"]["b"])}


def along(value, reference):
    """Part of a lever along another, as a share of the other."""
    return (value * np.conj(reference)).real / abs(reference) ** 2


def test_i_follows_the_sum_and_q_the_difference_on_an_inductive_node():
    found = levers(condition())
    assert along(found["i"][1], found["i"][0]) > 0.6
    assert along(found["q"][1], found["q"][0]) < -0.6
    assert along(found["i"][1], found["i"][0]) == pytest.approx(-along(found["q"][1], found["q"][0]), rel=0.1)
    assert along(found["q"][0], found["i"][0]) == pytest.approx(1.0, rel=0.05)


def test_both_codes_up_drive_i_twice_and_leave_q_near_its_floor():
    setting = condition()

    def moved(code_i, code_q):
        floor = model.im2(setting, {"i": LADDER[64], "q": LADDER[64]}, 958e6, -22)
        products = model.im2(setting, {"i": LADDER[code_i], "q": LADDER[code_q]}, 958e6, -22)
        return {quad: abs(products[quad] - floor[quad]) for quad in model.QUAD_PHASE}

    own, both, split = moved(127, 64), moved(127, 127), moved(127, 0)
    assert both["i"] > 1.7 * own["i"]
    assert both["q"] < 0.2 * split["q"]
    assert split["i"] < 0.2 * both["i"]
    assert split["q"] == pytest.approx(both["i"], rel=0.1)


def test_outer_admittance_is_the_lna_output_and_the_node_capacitance():
    setting = condition()
    setting["rf_capacitance"] = 0.2e-12
    frequency = 958e6 + 2e6
    expected = 1e-3 - 4e-3j + 2j * math.pi * frequency * (0.4e-12 + model.WIRING_CAPACITANCE) / 2
    assert model.outer_admittance(setting, 958e6, 2e6) == pytest.approx(expected)
    assert model.node_admittance(setting, MATCHED, 958e6, 2e6) == pytest.approx(
        expected + model.mixer_admittance(setting, MATCHED, 2e6))


@pytest.mark.parametrize("capacitance", [-1e-12, math.nan])
def test_outer_admittance_refuses_a_node_capacitance_that_is_not_one(capacitance):
    setting = condition()
    setting["rf_capacitance"] = capacitance
    with pytest.raises(model.ModelError):
        model.outer_admittance(setting, 958e6, 2e6)


def test_anode_drain_is_set_b_into_the_shared_tia_input():
    path = {"on_b": 0.25, "rb": 40.0, "rm": 45.0}
    assert model.anode_drain(path, 10 + 5j) == pytest.approx(0.25 / (45 + 2.5j))


@pytest.mark.parametrize("garbled", [{"on_b": 0.0, "rb": 40.0}, {"on_b": 0.25, "rb": -1.0},
                                     {"on_b": math.nan, "rb": 40.0}])
def test_anode_drain_refuses_a_set_b_that_never_conducts(garbled):
    with pytest.raises(model.ModelError):
        model.anode_drain(garbled, 10.0)


@pytest.mark.parametrize("setting", [condition(output=1e-3 + 8e-3j), condition(order=-1)])
def test_a_capacitive_node_or_the_reversed_lo_order_swaps_the_pattern(setting):
    found = levers(setting)
    assert along(found["i"][1], found["i"][0]) < -0.2
    assert along(found["q"][1], found["q"][0]) > 0.2


def test_a_node_held_near_the_lo_leaves_no_cross_term():
    setting = condition()
    lna = setting["lna"]
    lna["admittance"] = np.where(lna["frequency"] > 950e6, 10.0, lna["admittance"])
    found = levers(setting)
    plain = levers(condition())
    for quad in model.QUAD_PHASE:
        assert abs(found[quad][1]) < 0.02 * abs(found[quad][0])
        assert abs(found[quad][0]) > abs(plain[quad][0])


def bench_runs(setting, scale=None):
    """Transistor runs that the model itself would give, each output scaled as asked."""
    scale = scale or {}
    blockers = {"far": {"dbm": -22.0}, "near": {"dbm": -22.0}}
    runs = {}
    for pair in model_bench.PAIRS:
        products = model.im2(setting, {"i": LADDER[pair[0]], "q": LADDER[pair[1]]}, 958e6, -22)
        runs[pair] = ({quad: value * scale.get(quad, 1.0) for quad, value in products.items()}, blockers)
    return runs


def rows_named(rows, name):
    return [value for key, value in rows if key == name]


def test_the_model_bench_judges_each_channel_at_the_pair_that_drives_it():
    setting = condition({("i", name): 5 * 0.111e-3 for name in HALF_P})
    rows = model_bench.im2_rows(setting, 958e6, bench_runs(setting, {"q": 2.0}))
    assert rows_named(rows, "im2_error_db") == pytest.approx([0.0, 20 * math.log10(2)], abs=1e-9)
    assert rows_named(rows, "null_code_error") == pytest.approx([0.0, 0.0], abs=0.01)
    assert dict(rows)["transistor_null_i_code"] == pytest.approx(69.0, abs=0.5)
    floors = rows_named(rows, "im2_above_floor_db")
    assert len(floors) == 2 and floors[0] > 20


def test_the_model_bench_gives_no_null_for_an_ill_posed_transistor_pair():
    setting = condition({("i", name): 5 * 0.111e-3 for name in HALF_P})
    runs = bench_runs(setting)
    for pair, (products, blockers) in runs.items():
        products["q"] = products["i"]
    rows = model_bench.im2_rows(setting, 958e6, runs)
    assert rows_named(rows, "null_code_error") == []
    assert len(rows_named(rows, "im2_error_db")) == 2
