import math

import numpy as np
import pytest

from devrix import settle, spectrum

LO_BOX = 1 / 958e6


def common_mode(time, tau, start=1.8, ripple=0.02, level=0.505, f_lo=958e6):
    return level + (start - level) * np.exp(-time / tau) + ripple * np.sin(2 * math.pi * f_lo * time)


def test_known_exponential_with_lo_ripple():
    time = np.arange(0, 2.75e-6, 7e-12)
    tau = 0.2e-6
    settled, final = settle.settle_time(time, common_mode(time, tau), LO_BOX)
    expected = tau * math.log((1.8 - 0.505) / 0.01)
    assert settled == pytest.approx(expected, abs=0.02e-6)
    assert final == pytest.approx(0.505, abs=1e-3)


def test_known_exponential_with_the_lo_stopped():
    time = np.arange(0, 6e-6, 1e-9)
    tau = 0.5e-6
    settled, _ = settle.settle_time(time, common_mode(time, tau, ripple=0), 0.0)
    assert settled == pytest.approx(tau * math.log((1.8 - 0.505) / 0.01), abs=0.01e-6)


def test_slower_settling_gives_longer_time():
    time = np.arange(0, 2.75e-6, 7e-12)
    fast, _ = settle.settle_time(time, common_mode(time, 0.1e-6), LO_BOX)
    slow, _ = settle.settle_time(time, common_mode(time, 0.3e-6), LO_BOX)
    assert slow > 2.5 * fast


def test_tail_beyond_the_run_is_extrapolated():
    time = np.arange(0, 2.75e-6, 1e-9)
    values = 0.5 + 0.15 * np.exp(-time / 2e-6)
    settled, final = settle.settle_time(time, values, 0.0)
    assert settled == pytest.approx(2e-6 * math.log(0.15 / 0.01), abs=0.05e-6)
    assert settled > 5e-6
    assert final == pytest.approx(0.5, abs=2e-3)


def test_final_level_of_a_slow_tail_is_its_asymptote():
    time = np.arange(0, 2.75e-6, 1e-9)
    with pytest.raises(spectrum.MeasurementError, match="from vcm"):
        settle.settle_time(time, 0.56 - 0.1 * np.exp(-time / 2e-6), 0.0)


def test_stuck_output_fails():
    time = np.arange(0, 2.75e-6, 7e-12)
    with pytest.raises(spectrum.MeasurementError, match="from vcm"):
        settle.settle_time(time, np.full_like(time, 1.75), LO_BOX)


def test_tail_slower_than_the_run_fails():
    time = np.arange(0, 2.75e-6, 1e-9)
    with pytest.raises(spectrum.MeasurementError, match="slower than"):
        settle.settle_time(time, 0.45 + 0.2 * np.exp(-time / 40e-6), 0.0)


def test_common_mode_ringing_at_a_multiple_of_the_lo_rate_is_seen():
    time = np.arange(0, 2.75e-6, 7e-12)
    values = common_mode(time, 0.1e-6) + 0.1 * np.sin(2 * math.pi * 95.8e6 * time)
    with pytest.raises(spectrum.MeasurementError, match="rings"):
        settle.settle_time(time, values, LO_BOX)


def test_each_tia_and_the_worse_offset_in_both_orders():
    time = np.arange(0, 2.75e-6, 7e-12)
    slow = common_mode(time, 0.3e-6, level=0.48)
    fast = common_mode(time, 0.1e-6, level=0.51)
    for first, second in ((slow, fast), (fast, slow)):
        data = {"time": time, "flo": np.full_like(time, 0.958),
                "out_ip": first, "out_in": first, "out_qp": second, "out_qn": second}
        rows = settle.figures(data)
        settles = sorted(value for name, value in rows if name == "settle_us")
        assert len(settles) == 2
        assert settles[1] > 2.5 * settles[0]
        assert dict(rows)["cm_error_mv"] == pytest.approx(20.0, abs=0.5)


def test_named_outputs_with_the_lo_stopped():
    time = np.arange(0, 6e-6, 1e-9)
    data = {"time": time}
    for name, tau in (("stop", 0.2e-6), ("late", 0.4e-6), ("latch", 0.3e-6)):
        data[f"out_{name}_p"] = data[f"out_{name}_n"] = common_mode(time, tau, ripple=0)
    rows = settle.figures(data)
    names = [name for name, _ in rows]
    assert names.count("settle_us") == 3
    assert "final_offset_latch_mv" in names


def test_missing_negative_output_fails(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    path.write_text("time flo out_ip out_in out_qp\n0 0.958 0.5 0.5 0.5\n1e-9 0.958 0.5 0.5 0.5\n")
    rows = settle.output_pairs(spectrum.read_wrdata(str(path)))
    assert [name for name, _, _ in rows] == ["i"]
    path.write_text("time flo out_ip\n0 0.958 0.5\n1e-9 0.958 0.5\n")
    assert settle.main(["settle", str(path)]) == 1
    assert "no pair of output columns" in capsys.readouterr().err


def test_garbled_or_short_file_fails(tmp_path, capsys):
    path = tmp_path / "startup.dat"
    path.write_text("time out_ip out_in\n0 0.5 oops\n")
    assert settle.main(["settle", str(path)]) == 1
    assert settle.main(["settle", str(tmp_path / "missing.dat")]) == 1
    path.write_text("time out_ip out_in\n0 0.5 0.5\n1e-6 0.5 0.5\n")
    assert settle.main(["settle", str(path)]) == 1
