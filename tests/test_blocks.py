import math

import numpy as np
import pytest

from devrix import blocks, spectrum


def lna_data(current, admittance):
    frequency, load, out, port = [], [], [], []
    for value in (913e6, 960e6):
        for resistance in blocks.LNA_LOADS:
            frequency.append(value)
            load.append(resistance)
            out.append(current / (admittance + 1 / (2 * resistance)))
            port.append(0.5 - 0.01j)
    out = np.array(out)
    return {"frequency": np.array(frequency), "load": np.array(load), "out_re": out.real, "out_im": out.imag,
            "port_re": np.full(4, 0.5), "port_im": np.full(4, -0.01)}


def test_norton_pair_from_two_loads():
    found = blocks.norton(lna_data(0.028 + 0.004j, 2e-3 - 5e-3j))
    assert found["current"] == pytest.approx(np.full(2, 0.028 + 0.004j))
    assert found["admittance"] == pytest.approx(np.full(2, 2e-3 - 5e-3j))
    assert found["port"] == pytest.approx(np.full(2, 0.5 - 0.01j))


def test_norton_needs_both_loads():
    data = lna_data(0.03, 1e-3)
    data["load"][1] = data["load"][0]
    with pytest.raises(spectrum.MeasurementError):
        blocks.norton(data)


def test_rf_capacitance_against_the_feed():
    frequency, resistance, capacitance = 958e6, 2000.0, 240e-15
    impedance = 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)
    found = blocks.rf_capacitance({"frequency": np.array([frequency]), "rf_re": np.array([impedance.real]),
                                   "rf_im": np.array([impedance.imag])})
    assert found == pytest.approx(capacitance)


def test_gate_waveforms_take_the_last_period_less_its_mean():
    period = 1 / blocks.F_LO
    time = np.linspace(0, 3 * period, 3001)
    wave = 0.7 + np.where(time < 2 * period, 0.2, 0.5) * np.sin(2 * math.pi * time / period)
    names = [f"xquad_{quad}.{gate}" for quad in "iq" for gate in blocks.GATES]
    found = blocks.gate_waveforms({"time": time, **{name: wave for name in names}})
    sample = found["waves"]["i", "gate_a_pp"]
    assert abs(sample.mean()) < 1e-9
    assert sample.max() - sample.min() == pytest.approx(1.0, abs=0.01)
    with pytest.raises(spectrum.MeasurementError):
        blocks.gate_waveforms({"time": time[:1500], **{name: wave[:1500] for name in names}})


def test_deck_runs_each_condition_on_one_draw():
    text = blocks.deck("/kit/header.spice", "/cells/netlist.spice", [("nominal", 27.0, 1.8), ("corner", -30.0, 1.7)])
    assert text.count("alterparam vdd=") == 2
    assert text.index("option temp=27.0") < text.index("option temp=-30.0")
    assert text.count("wrdata ladders.dat") == 2
    assert "shell mv switches.dat" in text and "corner/" in text
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")
