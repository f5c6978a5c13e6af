import math
import os

import numpy as np
import pytest

from devrix import blocks, chain, levels, match, spectrum
from devrix.quad import GATES

LOADS = (50.0, 200.0)


def lna_data(current, admittance):
    frequency, load, out, port = [], [], [], []
    for value in (913e6, 960e6):
        for resistance in LOADS:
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
    period = 1 / levels.LO_FREQUENCY
    time = np.linspace(0, 3 * period, 3001)
    wave = 0.7 + np.where(time < 2 * period, 0.2, 0.5) * np.sin(2 * math.pi * time / period)
    names = [f"xdut.xquad_{quad}.{gate}" for quad in "iq" for gate in GATES]
    found = blocks.gate_waveforms({"time": time, **{name: wave for name in names}})
    sample = found["waves"]["i", "gate_a_pp"]
    assert abs(sample.mean()) < 1e-9
    assert sample.max() - sample.min() == pytest.approx(1.0, abs=0.01)
    with pytest.raises(spectrum.MeasurementError):
        blocks.gate_waveforms({"time": time[:1500], **{name: wave[:1500] for name in names}})


def test_norton_needs_exactly_two_loads():
    data = lna_data(0.03, 1e-3)
    data["load"][2:] = 100.0
    with pytest.raises(spectrum.MeasurementError):
        blocks.norton(data)


def path_impedances(frequency, rm=45.0, cm=83e-12):
    """rm.dat of the match bench with the same Rm and Cm on every path, fed by 1 mA."""
    impedance = rm + 1 / (2j * math.pi * frequency * cm)
    columns = {"frequency": np.full(2, frequency), "phase": np.array([0.0, 1.0])}
    for quad in "iq":
        for side in "pn":
            columns[f"feed_{quad}{side}_re"] = np.full(2, -1e-3)
            columns[f"feed_{quad}{side}_im"] = np.zeros(2)
        for name in ("pp", "np", "pn", "nn"):
            columns[f"anode_{quad}_{name}_re"] = np.full(2, 1e-3 * impedance.real)
            columns[f"anode_{quad}_{name}_im"] = np.full(2, 1e-3 * impedance.imag)
    return columns


@pytest.mark.parametrize("frequency", [100e6, 50e6])
def test_rm_and_cm_at_the_frequency_of_the_data(frequency):
    rm, cm = blocks.rm_cm(path_impedances(frequency), "q", "np")
    assert rm == pytest.approx(45.0)
    assert cm == pytest.approx(83e-12)


def test_rm_cm_needs_a_test_frequency_and_a_capacitive_node():
    unknown = path_impedances(100e6)
    unknown["frequency"][:] = 0.0
    with pytest.raises(spectrum.MeasurementError):
        blocks.rm_cm(unknown, "i", "pp")
    inductive = path_impedances(100e6)
    inductive["anode_i_pp_im"] *= -1
    with pytest.raises(spectrum.MeasurementError):
        blocks.rm_cm(inductive, "i", "pp")


def quiet_runs(monkeypatch, runs):
    monkeypatch.setattr(chain, "run_bench", lambda deck, header, netlist, folder, settings, minutes: runs.append(
        (os.path.basename(deck), folder, settings, netlist)))
    monkeypatch.setattr(blocks, "read_condition", lambda folder: folder)


def test_each_condition_runs_in_its_own_folder(monkeypatch, tmp_path):
    runs = []
    quiet_runs(monkeypatch, runs)
    found = blocks.simulate(str(tmp_path), "/kit/header.spice", "/cells/netlist.spice",
                            [("nominal", 27.0, 1.8), ("corner", -30.0, 1.7)])
    assert found == {"nominal": str(tmp_path / "nominal"), "corner": str(tmp_path / "corner")}
    assert [run[0] for run in runs] == ["model_blocks.sp"] * 2
    assert runs[1][1] == str(tmp_path / "corner")
    assert runs[1][2] == {"run_temp": -30.0, "run_supply": 1.7}


def test_block_decks_take_the_cells_and_the_chain_top_level(monkeypatch, tmp_path):
    runs = []
    quiet_runs(monkeypatch, runs)
    blocks.simulate(str(tmp_path), "/kit/header.spice", "/cells/netlist.spice", [("nominal", 27.0, 1.8)])
    with open(runs[0][3]) as handle:
        text = handle.read()
    assert os.path.dirname(runs[0][3]) == str(tmp_path / "nominal")
    assert ".include /cells/netlist.spice" in text
    assert match.subcircuit(text, match.BLOCK_TOP) == match.subcircuit(match.block_top(), match.BLOCK_TOP)


def test_a_repeated_condition_is_run_once(monkeypatch, tmp_path):
    runs = []
    quiet_runs(monkeypatch, runs)
    found = blocks.simulate(str(tmp_path), "/kit/header.spice", "/cells/netlist.spice",
                            [("nominal", 27.0, 1.8), ("corner", 27.0, 1.8), ("hot", 85.0, 1.8)])
    assert found["corner"] == found["nominal"] == str(tmp_path / "nominal")
    assert found["hot"] == str(tmp_path / "hot")
    assert [run[1] for run in runs] == [str(tmp_path / "nominal"), str(tmp_path / "hot")]


@pytest.mark.parametrize("name", ["model_blocks"])
def test_decks_take_the_condition_and_leave_vdd_to_the_header(name):
    header = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "chain_header.spice")
    text = chain.compose(blocks.DECKS[name], header, header, {"run_temp": -30.0, "run_supply": 1.7})
    assert ".param run_temp=-30" in text and ".param run_supply=1.7" in text
    assert f".include {os.path.join(chain.ROOT, 'benches', 'levels.spice')}" in text
    assert "set num_threads=1" in text
