import math

import numpy as np
import pytest

from devrix import lo_phase

F_LO = 958e6
PERIOD = 1 / F_LO
START = 30e-9


def gate(time, delay, duty=0.25, rise=40e-12, fall=40e-12, low=0.32, high=1.84):
    """Trapezoid pulse train crossing mid-swing at delay + n T (rising) and duty T later (falling)."""
    position = np.mod(time - delay + PERIOD / 2, PERIOD) - PERIOD / 2
    corners = [-PERIOD / 2, -rise / 2, rise / 2, duty * PERIOD - fall / 2, duty * PERIOD + fall / 2, PERIOD / 2]
    return np.interp(position, corners, [low, low, high, high, low, low])


def phases(delays=(0, 0, 0, 0), duties=(0.25, 0.25, 0.25, 0.25), rises=(40e-12,) * 4, falls=(40e-12,) * 4,
           periods=20):
    time = START + np.arange(0, periods * PERIOD, 1e-12)
    data = {"time": time, "flo": np.full_like(time, F_LO / 1e9)}
    for index, (_, net) in enumerate(lo_phase.PHASES):
        data[net] = gate(time, index * PERIOD / 4 + delays[index], duties[index], rises[index], falls[index])
    return data


def test_ideal_phases():
    rows = dict(lo_phase.figures(phases()))
    for name in ("lo0", "lo90", "lo180", "lo270"):
        assert rows[f"duty_{name}_pct"] == pytest.approx(25.0, abs=0.01)
    assert rows["overlap_lo0_lo90_ps"] == pytest.approx(0.0, abs=0.1)
    assert rows["rise_ps"] == pytest.approx(32.0, abs=0.5)
    assert rows["fall_ps"] == pytest.approx(32.0, abs=0.5)
    assert rows["quadrature_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert rows["gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert rows["image_rejection_db"] > 60


def test_late_q_phases_read_negative_and_early_positive():
    shift = 2 / 360 * PERIOD
    late = dict(lo_phase.figures(phases(delays=(0, shift, 0, shift))))
    early = dict(lo_phase.figures(phases(delays=(0, -shift, 0, -shift))))
    assert late["quadrature_error_deg"] == pytest.approx(-2.0, abs=0.02)
    assert early["quadrature_error_deg"] == pytest.approx(2.0, abs=0.02)
    assert late["image_rejection_db"] == pytest.approx(35.16, abs=0.1)


def test_wide_pulse_overlaps_next_phase_and_narrow_leaves_gap():
    wide = dict(lo_phase.figures(phases(duties=(0.26, 0.25, 0.25, 0.25))))
    narrow = dict(lo_phase.figures(phases(duties=(0.25, 0.25, 0.24, 0.25))))
    assert wide["duty_lo0_pct"] == pytest.approx(26.0, abs=0.01)
    assert wide["overlap_lo0_lo90_ps"] == pytest.approx(0.01 * PERIOD * 1e12, abs=0.1)
    assert wide["overlap_lo90_lo180_ps"] == pytest.approx(0.0, abs=0.1)
    assert narrow["overlap_lo180_lo270_ps"] == pytest.approx(-0.01 * PERIOD * 1e12, abs=0.1)


def test_gain_error_from_duties_in_both_paths():
    expected = (math.sin(0.26 * math.pi) + math.sin(0.25 * math.pi)) / (2 * math.sin(0.25 * math.pi)) - 1
    wider_q = dict(lo_phase.figures(phases(duties=(0.25, 0.25, 0.25, 0.26))))
    wider_i = dict(lo_phase.figures(phases(duties=(0.26, 0.25, 0.25, 0.25))))
    assert wider_q["gain_error_pct"] == pytest.approx(100 * expected, abs=0.01)
    assert wider_i["gain_error_pct"] == pytest.approx(100 * (1 / (1 + expected) - 1), abs=0.01)


def test_slowest_rise_and_fall_in_either_order():
    slow_first = (60e-12, 40e-12, 40e-12, 40e-12)
    slow_last = (40e-12, 40e-12, 40e-12, 60e-12)
    fast = (30e-12,) * 4
    for slow in (slow_first, slow_last):
        rows = dict(lo_phase.figures(phases(rises=slow, falls=fast)))
        assert rows["rise_ps"] == pytest.approx(48.0, abs=0.5)
        assert rows["fall_ps"] == pytest.approx(24.0, abs=0.5)
        rows = dict(lo_phase.figures(phases(rises=fast, falls=slow)))
        assert rows["rise_ps"] == pytest.approx(24.0, abs=0.5)
        assert rows["fall_ps"] == pytest.approx(48.0, abs=0.5)


def test_image_rejection_formula():
    assert lo_phase.image_rejection_db(0.0, 2.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(1))))
    assert lo_phase.image_rejection_db(0.05, 0.0) == pytest.approx(20 * math.log10(2.05 / 0.05))
    assert lo_phase.image_rejection_db(-0.05, 0.0) == pytest.approx(20 * math.log10(1.95 / 0.05))
    assert lo_phase.image_rejection_db(0.0, 0.0) == math.inf


def write(path, data):
    names = list(lo_phase.COLUMNS)
    with open(path, "w") as handle:
        handle.write(" ".join(f"v({name})" if name not in ("time", "flo") else name for name in names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "lo_phase.dat"
    data = phases(periods=6)
    write(path, data)
    assert lo_phase.main(["lo_phase", str(path)]) == 0
    assert "image_rejection_db = " in capsys.readouterr().out


def test_missing_gate_fails(tmp_path, capsys):
    path = tmp_path / "lo_phase.dat"
    path.write_text("time flo v(xquad_i.gate_a_pp)\n0 0.958 0.3\n1e-9 0.958 1.8\n")
    assert lo_phase.main(["lo_phase", str(path)]) == 1
    assert "no column" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "lo_phase.dat"
    data = phases(periods=6)
    write(path, data)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert lo_phase.main(["lo_phase", str(path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_stopped_gate_fails():
    data = phases()
    data["xquad_q.gate_a_np"] = np.full_like(data["time"], 0.7)
    with pytest.raises(lo_phase.spectrum.MeasurementError, match="swings only"):
        lo_phase.figures(data)
