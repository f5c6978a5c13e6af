import math

import numpy as np
import pytest

from devrix import spectrum, tones, whole
from tests.test_spectrum import uneven_time


def synthetic_run(f_lo, gain_i=60.0, gain_q=60.0, rejection=30.0, zin=None, flip_q=False, start=None, stop=1.3e-6):
    """Port and baseband waveforms of a chain with known gains, as the whole deck writes them."""
    start = stop - tones.WINDOW - 0.01e-6 if start is None else start
    time = uneven_time(start, stop)
    zin = zin or {}
    emf = 2e-3
    port = np.zeros_like(time)
    source = np.zeros_like(time)
    tone_list = set(tones.probe_tones(f_lo)) | {f_lo + tones.TX_OFFSET}
    amplitude = {}
    for frequency in tone_list:
        impedance = zin.get(frequency, 120.0)
        v_port = emf * impedance / (impedance + 100.0)
        amplitude[frequency] = abs(v_port)
        phase = 2 * math.pi * frequency * time
        port += np.real(v_port * np.exp(1j * phase))
        source += emf * np.cos(phase)
    wanted = 2 * math.pi * tones.WANTED_OFFSET * time
    blocker = 2 * math.pi * -tones.TX_OFFSET * time
    v_wanted = amplitude[f_lo + tones.WANTED_OFFSET]
    v_blocker = amplitude[f_lo + tones.TX_OFFSET] * 10 ** (-rejection / 20)
    bb_i = gain_i * (v_wanted * np.cos(wanted) + v_blocker * np.cos(blocker))
    q_sign = -1.0 if flip_q else 1.0
    bb_q = gain_q * (q_sign * v_wanted * np.sin(wanted) + v_blocker * np.sin(blocker))
    return {
        "time": time, "flo": np.full_like(time, f_lo / 1e9),
        "rf_p": port / 2, "rf_n": -port / 2, "src_p": source / 2, "src_n": -source / 2,
        "bb_ip": 0.5 + bb_i / 2, "bb_in": 0.5 - bb_i / 2, "bb_qp": 0.5 + bb_q / 2, "bb_qn": 0.5 - bb_q / 2,
        "i_vdd": np.full_like(time, -0.0125), "vdd": np.full_like(time, 1.8),
    }


def as_dict(rows):
    grouped = {}
    for name, value in rows:
        grouped.setdefault(name, []).append(value)
    return grouped


def test_known_chain():
    figures = as_dict(whole.figures(synthetic_run(958e6, gain_i=60.0, gain_q=50.0, rejection=30.0)))
    assert figures["gain_i_db"][0] == pytest.approx(20 * math.log10(60.0), abs=0.05)
    assert figures["gain_q_db"][0] == pytest.approx(20 * math.log10(50.0), abs=0.05)
    assert sorted(figures["gain_db"]) == pytest.approx(sorted([20 * math.log10(60.0), 20 * math.log10(50.0)]), abs=0.05)
    assert figures["tx_rejection_db"] == pytest.approx([30.0, 30.0], abs=0.1)
    assert figures["power_mw"][0] == pytest.approx(22.5, abs=0.01)
    assert figures["dc_offset_i_mv"][0] == pytest.approx(0.0, abs=0.05)
    assert figures["sideband_db"][0] == pytest.approx(20 * math.log10(110.0 / 10.0), abs=0.05)


def test_negated_q_fails_sideband():
    figures = as_dict(whole.figures(synthetic_run(958e6, flip_q=True)))
    assert figures["sideband_db"][0] < -40


@pytest.mark.parametrize("f_lo", [927e6, 958e6])
def test_s11_each_probe_in_both_orders(f_lo):
    probes = tones.probe_tones(f_lo)
    for order in (probes, probes[::-1]):
        impedances = dict(zip(order, (150.0, 50.0, 100.0 * (1 + 0.2j))))
        figures = as_dict(whole.figures(synthetic_run(f_lo, zin=impedances)))
        for probe, impedance in impedances.items():
            gamma = abs((impedance - 100.0) / (impedance + 100.0))
            name = f"s11_{int(probe / 1e6)}mhz_db"
            assert figures[name][0] == pytest.approx(20 * math.log10(gamma), abs=0.1)
        assert max(figures["s11_db"]) == pytest.approx(20 * math.log10(1 / 3), abs=0.1)


def test_probe_tones_clear_of_measurement_bins():
    for f_lo in (927e6, 958e6):
        probes = tones.probe_tones(f_lo)
        assert len(probes) == 3 and min(probes) >= 925e6 and max(probes) <= 960e6
        for probe in probes:
            offset = abs(probe - f_lo)
            assert offset == 2e6 or (offset > 3e6 and abs(offset - 45e6) > 1e6)


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "whole.dat"
    path.write_text("time flo rf_p\n0 0.958 0\n1e-9 0.958 0\n")
    assert whole.main(["whole", str(path)]) == 1
    assert "no column" in capsys.readouterr().err


def test_wrdata_names(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(rf_p) vdd#branch i(vcm)\n0 1 2 3\n1e-9 1 2 3\n")
    data = spectrum.read_wrdata(path)
    assert sorted(data) == ["i_vcm", "i_vdd", "rf_p", "time"]


def test_dc_offset_of_each_channel_in_both_orders():
    for first, second in ((3e-3, -1e-3), (-1e-3, 3e-3)):
        data = synthetic_run(958e6)
        data["bb_ip"] = data["bb_ip"] + first / 2
        data["bb_in"] = data["bb_in"] - first / 2
        data["bb_qp"] = data["bb_qp"] + second
        figures = as_dict(whole.figures(data))
        assert figures["dc_offset_i_mv"][0] == pytest.approx(1e3 * first, abs=0.05)
        assert figures["dc_offset_q_mv"][0] == pytest.approx(1e3 * second, abs=0.05)
