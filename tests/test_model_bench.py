import pytest

from devrix import model_bench


def runs(beats, drifts):
    return {pair: (None, None, {quad: {"beat": beats[pair][quad], "drift": drifts[pair][quad]} for quad in "iq"})
            for pair in beats}


def test_port_rows_give_the_magnitude_and_the_part_in_phase_with_the_beat():
    beats = {(64, 64): {"i": 30e-6 + 40e-6j, "q": -20e-6 + 0j}, (127, 0): {"i": 1e-6j, "q": 0.08e-3 - 0.06e-3j}}
    drifts = {(64, 64): {"i": 4e-6, "q": -3e-6}, (127, 0): {"i": 0.0, "q": 25e-6}}
    rows = model_bench.port_rows(runs(beats, drifts))
    named = dict(rows)
    assert named["port_i_codes_64_64_in_phase_mv"] == pytest.approx(0.03)
    assert named["port_q_codes_127_0_in_phase_mv"] == pytest.approx(0.08)
    assert [value for name, value in rows if name == "port_beat_mv"] == pytest.approx([0.05, 0.02, 0.001, 0.1])
    assert [value for name, value in rows if name == "port_drift_mv"] == pytest.approx([0.004, -0.003, 0.0, 0.025])


def test_port_rows_fail_on_a_run_without_ports():
    with pytest.raises(KeyError):
        model_bench.port_rows({(64, 64): (None, None, {"i": {"beat": 0j, "drift": 0.0}})})
