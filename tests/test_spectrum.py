import math

import numpy as np
import pytest

from devrix import spectrum


def uneven_time(start, stop, seed=7):
    steps = np.random.default_rng(seed).uniform(2e-12, 9e-12, size=int((stop - start) / 5e-12) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 10e-12]


def test_phasor_known_tone():
    time = uneven_time(0.0, 1.02e-6)
    values = 0.3 * np.cos(2 * math.pi * 2e6 * time + 0.5) + 0.1 * np.cos(2 * math.pi * 45e6 * time)
    tone = spectrum.phasor(time, values, 2e6, 0.0, 1e-6)
    assert abs(abs(tone) - 0.3) < 1e-3
    assert abs(np.angle(tone) - 0.5) < 1e-3
    assert abs(abs(spectrum.phasor(time, values, 45e6, 0.0, 1e-6)) - 0.1) < 1e-3
    assert abs(spectrum.phasor(time, values, 3e6, 0.0, 1e-6)) < 1e-4


def test_mean_weights_by_time():
    time = np.concatenate((np.linspace(0, 0.5e-6, 1000), np.linspace(0.5e-6 + 1e-12, 1e-6, 10)))
    values = np.where(time <= 0.5e-6, 1.0, 3.0)
    assert np.mean(values) < 1.1
    assert spectrum.mean(time, values, 0.0, 1e-6) == pytest.approx(2.0, abs=0.01)


def test_sideband_sign():
    assert spectrum.sideband_db(1.0, -1j * 1.0) > 60
    assert spectrum.sideband_db(1.0, 1j * 1.0) < -60
    assert spectrum.sideband_db(1.0, -1j * 0.9) == pytest.approx(20 * math.log10(1.9 / 0.1), abs=1e-9)


def test_s11_known_loads():
    assert spectrum.s11_db(150.0, 1.0) == pytest.approx(20 * math.log10(0.2))
    assert spectrum.s11_db(50.0, 1.0) == pytest.approx(20 * math.log10(1 / 3))
    assert spectrum.s11_db(1.0, 1 / 100.0 * (1 + 0.1j)) < -20
    with pytest.raises(spectrum.MeasurementError):
        spectrum.s11_db(1.0, 0.0)


def test_window_outside_data_fails():
    time = np.linspace(0, 0.5e-6, 100)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.phasor(time, np.zeros(100), 2e6, 0.0, 1e-6)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_wrdata(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(a) v(b)\n0 1\n")
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_wrdata(short)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_wrdata(empty)


def test_tone_fit_without_whole_periods_and_with_drift():
    time = uneven_time(0.0, 0.52e-6)
    values = (0.3 * np.cos(2 * math.pi * 2e6 * time + 0.5) + 0.1 * np.cos(2 * math.pi * 45e6 * time - 1.0)
              + 0.05 + 0.02 * np.exp(-time / 0.3e-6) + 0.01 * np.cos(2 * math.pi * 927e6 * time))
    tones = spectrum.tone_phasors(time, values, [2e6, 45e6, 16e6, 927e6], 0.01e-6, 0.5e-6)
    assert abs(tones[0]) == pytest.approx(0.3, abs=2e-4)
    assert np.angle(tones[0]) == pytest.approx(0.5, abs=1e-3)
    assert abs(tones[1]) == pytest.approx(0.1, abs=2e-4)
    assert np.angle(tones[1]) == pytest.approx(-1.0, abs=2e-3)
    assert abs(tones[2]) < 2e-4
    assert abs(tones[3]) == pytest.approx(0.01, abs=2e-4)


def test_tone_fit_refuses_close_tones_and_short_data():
    time = uneven_time(0.0, 0.52e-6)
    with pytest.raises(spectrum.MeasurementError, match="window"):
        spectrum.tone_phasors(time, np.zeros_like(time), [2e6, 3e6], 0.0, 0.5e-6)
    with pytest.raises(spectrum.MeasurementError, match="distinct"):
        spectrum.tone_phasors(time, np.zeros_like(time), [2e6, 2e6], 0.0, 0.5e-6)
    with pytest.raises(spectrum.MeasurementError, match="window"):
        spectrum.tone_phasors(time, np.zeros_like(time), [2e6], 0.1e-6, 0.5e-6)
