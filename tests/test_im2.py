import cmath
import math

import numpy as np
import pytest

from devrix import im2, spectrum
from tests.test_spectrum import uneven_time

F_LO = 958e6
FAR = F_LO + im2.FAR_OFFSET
NEAR = F_LO + im2.NEAR_OFFSET
IMPEDANCE = {FAR: 80 + 20j, NEAR: 120 - 10j}


def synthetic_run(emf_far=35.6e-3, emf_near=20e-3, square_i=2.0, square_q=-0.5, phase_far=0.3, phase_near=-1.1,
                  start=0.49e-6, stop=1e-6, port_i=0.08e-3 + 0.05e-3j, port_q=-0.03e-3 + 0.02e-3j,
                  slope_i=0.04e-3 / 0.5e-6, slope_q=-0.01e-3 / 0.5e-6):
    """Port tones through a 2 x 50 ohm source, outputs that square the port voltage with a known factor,
    and ladder ports whose difference holds a beat term of known phase to the port's beat and a ramp.
    """
    time = uneven_time(start, stop)
    source = np.zeros_like(time)
    port = np.zeros_like(time)
    for frequency, emf, phase in ((FAR, emf_far, phase_far), (NEAR, emf_near, phase_near)):
        tone = emf * cmath.exp(1j * phase) * np.exp(2j * math.pi * frequency * time)
        source += np.real(tone)
        port += np.real(tone * IMPEDANCE[frequency] / (IMPEDANCE[frequency] + 100.0))
    ripple = 5e-3 * np.cos(2 * math.pi * F_LO * time)
    leak = 3e-3 * np.cos(2 * math.pi * 45e6 * time + 0.4) + 2e-3 * np.cos(2 * math.pi * 43e6 * time)
    data = {"time": time, "flo": np.full_like(time, F_LO / 1e9),
            "rf_p": 0.9 + port / 2, "rf_n": 0.9 - port / 2, "src_p": source / 2, "src_n": -source / 2}
    for channel, square in (("i", square_i), ("q", square_q)):
        differential = square * port ** 2 + ripple + leak + 1e-3
        data[f"bb_{channel}p"] = 0.5 + differential / 2
        data[f"bb_{channel}n"] = 0.5 - differential / 2
    reference = port_beat(emf_far, emf_near, phase_far, phase_near)
    reference /= abs(reference)
    for channel, term, slope in (("i", port_i, slope_i), ("q", port_q, slope_q)):
        mid = 0.6684 + 1e-5 * np.cos(2 * math.pi * F_LO * time)
        beat = np.real(term * reference * np.exp(2j * math.pi * im2.BEAT * time))
        data[f"xdut.trim_mid_{channel}"] = mid
        data[f"xdut.trim_out_{channel}"] = mid + 0.2e-3 + beat + slope * (time - start) + 2e-5 * np.cos(
            2 * math.pi * 45e6 * time)
    return data


def port_beat(emf_far, emf_near, phase_far, phase_near):
    """The beat phasor a_near conj(a_far) of the two port tones."""
    far = emf_far * cmath.exp(1j * phase_far) * IMPEDANCE[FAR] / (IMPEDANCE[FAR] + 100.0)
    near = emf_near * cmath.exp(1j * phase_near) * IMPEDANCE[NEAR] / (IMPEDANCE[NEAR] + 100.0)
    return near * far.conjugate()


def port_amplitude(emf, frequency):
    return emf * abs(IMPEDANCE[frequency] / (IMPEDANCE[frequency] + 100.0))


def test_known_quadratic_each_channel():
    result = im2.signed_im2(synthetic_run())
    beat = port_amplitude(35.6e-3, FAR) * port_amplitude(20e-3, NEAR)
    assert result["i"].real == pytest.approx(2.0 * beat, rel=0.01)
    assert result["q"].real == pytest.approx(-0.5 * beat, rel=0.01)
    assert abs(result["i"].imag) < 0.01 * abs(result["i"])
    assert abs(result["q"].imag) < 0.01 * abs(result["q"])


def test_sign_follows_the_quadratic_not_the_tone_phases():
    first = im2.signed_im2(synthetic_run(square_i=2.0, square_q=-0.5, phase_far=0.3, phase_near=-1.1))
    second = im2.signed_im2(synthetic_run(square_i=-0.5, square_q=2.0, phase_far=2.0, phase_near=0.7))
    assert first["i"].real > 0 > second["i"].real
    assert first["q"].real < 0 < second["q"].real
    assert first["i"] == pytest.approx(-4 * second["i"], rel=0.01)
    assert first["q"] == pytest.approx(-0.25 * second["q"], rel=0.01)


def test_longer_window():
    beat = port_amplitude(35.6e-3, FAR) * port_amplitude(20e-3, NEAR)
    found = im2.signed_im2(synthetic_run(start=0.99e-6, stop=2e-6), window=1e-6)
    assert found["i"] == pytest.approx(2.0 * beat, rel=0.01)
    assert found["q"] == pytest.approx(-0.5 * beat, rel=0.01)
    with pytest.raises(spectrum.MeasurementError, match="window"):
        im2.signed_im2(synthetic_run(), window=1e-6)


def test_extra_tones_keep_a_floor_from_its_neighbours():
    data = synthetic_run(start=0.49e-6, stop=1.5e-6)
    for channel, size in (("i", 0.4e-3), ("q", -0.3e-3)):
        spurious = size * (np.cos(2 * math.pi * 1e6 * data["time"] + 0.7) + np.cos(2 * math.pi * 3e6 * data["time"]))
        data[f"bb_{channel}p"] = data[f"bb_{channel}p"] + spurious / 2
        data[f"bb_{channel}n"] = data[f"bb_{channel}n"] - spurious / 2
    beat = port_amplitude(35.6e-3, FAR) * port_amplitude(20e-3, NEAR)
    found = im2.signed_im2(data, window=1e-6, extra=(1e6, 3e6))
    assert found["i"] == pytest.approx(2.0 * beat, rel=0.01)
    assert found["q"] == pytest.approx(-0.5 * beat, rel=0.01)
    with pytest.raises(spectrum.MeasurementError, match="window"):
        im2.signed_im2(synthetic_run(), window=0.5e-6, extra=(1e6, 3e6))


def test_blocker_levels():
    found = im2.blockers(synthetic_run(emf_far=35.6e-3, emf_near=20e-3))
    assert found["far"]["dbm"] == pytest.approx(-28.0, abs=0.01)
    assert found["near"]["dbm"] == pytest.approx(10 * math.log10(20e-3 ** 2 / 800 / 1e-3), abs=0.01)
    assert abs(found["far"]["port"]) == pytest.approx(port_amplitude(35.6e-3, FAR), rel=1e-3)
    assert abs(found["near"]["port"]) == pytest.approx(port_amplitude(20e-3, NEAR), rel=1e-3)


def test_figures_in_millivolts():
    rows = dict(im2.figures(synthetic_run()))
    beat = port_amplitude(35.6e-3, FAR) * port_amplitude(20e-3, NEAR)
    assert rows["im2_i_mv"] == pytest.approx(1e3 * 2.0 * beat, rel=0.01)
    assert rows["im2_q_real_mv"] == pytest.approx(-1e3 * 0.5 * beat, rel=0.01)
    assert rows["far_port_mv"] == pytest.approx(1e3 * port_amplitude(35.6e-3, FAR), rel=1e-3)
    assert rows["far_available_dbm"] == pytest.approx(-28.0, abs=0.01)


def test_bias_port_term_and_drift():
    found = im2.bias_ports(synthetic_run())
    assert found["i"]["beat"] == pytest.approx(0.08e-3 + 0.05e-3j, abs=1e-7)
    assert found["q"]["beat"] == pytest.approx(-0.03e-3 + 0.02e-3j, abs=1e-7)
    assert found["i"]["drift"] == pytest.approx(0.04e-3, rel=0.01)
    assert found["q"]["drift"] == pytest.approx(-0.01e-3, rel=0.01)


def test_bias_port_phase_follows_the_beat():
    found = im2.bias_ports(synthetic_run(phase_far=2.0, phase_near=0.7, port_i=-0.1e-3j, port_q=0.05e-3))
    assert found["i"]["beat"] == pytest.approx(-0.1e-3j, abs=1e-7)
    assert found["q"]["beat"].real == pytest.approx(0.05e-3, abs=1e-7)
    assert abs(found["q"]["beat"].imag) < 1e-7


def test_bias_port_swapped_sign():
    data = synthetic_run()
    swapped = dict(data)
    swapped["xdut.trim_out_i"], swapped["xdut.trim_mid_i"] = data["xdut.trim_mid_i"], data["xdut.trim_out_i"]
    first, second = im2.bias_ports(data)["i"], im2.bias_ports(swapped)["i"]
    assert second["beat"] == pytest.approx(-first["beat"], abs=1e-9)
    assert second["drift"] == pytest.approx(-first["drift"], rel=1e-6)
    assert first["beat"].real > 0 > second["beat"].real


def test_bias_port_settled_reads_no_drift():
    found = im2.bias_ports(synthetic_run(slope_i=0.0, slope_q=0.0, port_i=0.0, port_q=0.0))
    for channel in "iq":
        assert abs(found[channel]["drift"]) < 1e-8
        assert abs(found[channel]["beat"]) < 1e-8


def test_bias_port_figures():
    rows = dict(im2.figures(synthetic_run()))
    assert rows["port_i_mv"] == pytest.approx(abs(0.08 + 0.05j), rel=0.01)
    assert rows["port_i_in_phase_mv"] == pytest.approx(0.08, rel=0.01)
    assert rows["port_q_in_phase_mv"] == pytest.approx(-0.03, rel=0.01)
    assert rows["port_i_drift_mv"] == pytest.approx(0.04, rel=0.01)
    assert rows["port_q_drift_mv"] == pytest.approx(-0.01, rel=0.01)


def test_two_windows_of_one_run():
    data = synthetic_run(start=0.49e-6, stop=1.5e-6)
    first = im2.until(data, 1.0e-6)
    assert first["time"][-1] <= 1.0e-6 + 1e-15
    beat = port_amplitude(35.6e-3, FAR) * port_amplitude(20e-3, NEAR)
    for part in (first, data):
        assert im2.signed_im2(part)["i"] == pytest.approx(2.0 * beat, rel=0.01)
        assert im2.bias_ports(part)["i"]["drift"] == pytest.approx(0.04e-3, rel=0.01)
    for stop in (0.4e-6, 1.6e-6):
        with pytest.raises(spectrum.MeasurementError, match="covers"):
            im2.until(data, stop)


def test_linear_drift_fit_agrees_on_a_linear_drift():
    data = synthetic_run()
    beat = port_amplitude(35.6e-3, FAR) * port_amplitude(20e-3, NEAR)
    found = im2.signed_im2(data, order=1)
    assert found["i"] == pytest.approx(2.0 * beat, rel=0.01)
    assert found["q"] == pytest.approx(-0.5 * beat, rel=0.01)
    phasors, drift = im2.tones_and_drift(data["time"], data["xdut.trim_out_i"] - data["xdut.trim_mid_i"], [2e6, 45e6],
                                         0.5e-6, 0.5e-6, order=1)
    assert drift == pytest.approx(0.04e-3, rel=0.01)
    for order in (0, 3):
        with pytest.raises(spectrum.MeasurementError, match="order"):
            im2.signed_im2(data, order=order)


def test_bias_port_short_or_uneven_data_fails():
    data = synthetic_run()
    with pytest.raises(spectrum.MeasurementError, match="window"):
        im2.tones_and_drift(data["time"], data["xdut.trim_out_i"], [2e6], 0.3e-6, 0.5e-6)
    with pytest.raises(spectrum.MeasurementError, match="length"):
        im2.tones_and_drift(data["time"], data["xdut.trim_out_i"][1:], [2e6], 0.5e-6, 0.5e-6)
    with pytest.raises(spectrum.MeasurementError, match="apart"):
        im2.tones_and_drift(data["time"], data["xdut.trim_out_i"], [2e6, 3e6], 0.5e-6, 0.5e-6)


def test_above_floor():
    assert im2.above_floor_db(-1e-3 + 0j, 1e-5j) == pytest.approx(40.0)
    with pytest.raises(spectrum.MeasurementError):
        im2.above_floor_db(1e-3, 0.0)


def write_run(path, data, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(data[name] for name in columns)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "im2.dat"
    data = synthetic_run()
    write_run(path, data, [name for name in im2.COLUMNS if name != "bb_qn"])
    assert im2.main(["im2", str(path)]) == 1
    assert "no column bb_qn" in capsys.readouterr().err


def test_missing_port_column_fails(tmp_path, capsys):
    path = tmp_path / "im2.dat"
    write_run(path, synthetic_run(), [name for name in im2.COLUMNS if name != "xdut.trim_mid_q"])
    assert im2.main(["im2", str(path)]) == 1
    assert "no column xdut.trim_mid_q" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "im2.dat"
    path.write_text(" ".join(im2.COLUMNS) + "\n" + " ".join(["1e-9"] * 9) + " x\n")
    assert im2.main(["im2", str(path)]) == 1
    assert "not numbers" in capsys.readouterr().err
    assert im2.main(["im2", str(tmp_path / "none.dat")]) == 1


def test_short_run_fails(tmp_path, capsys):
    path = tmp_path / "im2.dat"
    data = synthetic_run()
    keep = data["time"] > 0.8e-6
    write_run(path, {name: values[keep] for name, values in data.items()}, im2.COLUMNS)
    assert im2.main(["im2", str(path)]) == 1
    assert "window" in capsys.readouterr().err


