import math

import numpy as np
import pytest

from devrix import common_mode, spectrum

F_LO = 958e6


def slice_data(level_i, level_q, drift=0.0, stop=0.4e-6, ripple=0.02):
    time = np.arange(0, stop, 5e-12)
    lo = ripple * np.sin(2 * math.pi * F_LO * time)
    data = {"time": time, "flo": np.full_like(time, F_LO / 1e9)}
    for name, level in (("i", level_i), ("q", level_q)):
        centre = level + drift * time / stop
        data[f"out_{name}p"] = centre + 0.1 + lo
        data[f"out_{name}n"] = centre - 0.1 + lo
    return data


def figures(data):
    return dict(common_mode.figures(data))


def test_held_levels_read_through_the_lo_ripple():
    values = figures(slice_data(0.497, 0.512))
    assert values["final_offset_i_mv"] == pytest.approx(-3.0, abs=0.05)
    assert values["final_offset_q_mv"] == pytest.approx(12.0, abs=0.05)
    assert values["cm_error_mv"] == pytest.approx(12.0, abs=0.05)


def test_larger_distance_is_picked_in_either_order():
    assert figures(slice_data(0.488, 0.503))["cm_error_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures(slice_data(0.503, 0.488))["cm_error_mv"] == pytest.approx(12.0, abs=0.05)


def test_a_drifting_common_mode_gives_no_figure():
    with pytest.raises(spectrum.MeasurementError, match="moves"):
        common_mode.figures(slice_data(0.5, 0.5, drift=0.0008))
    values = figures(slice_data(0.5, 0.5, drift=0.0002))
    assert values["cm_drift_i_mv"] == pytest.approx(0.05, abs=0.005)


def test_short_or_garbled_runs_fail(tmp_path):
    with pytest.raises(spectrum.MeasurementError, match="shorter"):
        common_mode.figures(slice_data(0.5, 0.5, stop=0.15e-6))
    data = slice_data(0.5, 0.5)
    del data["flo"]
    with pytest.raises(spectrum.MeasurementError, match="flo"):
        common_mode.figures(data)
    garbled = tmp_path / "cm.dat"
    garbled.write_text("time v(flo) v(out_ip) v(out_in)\n0 0.958 0.5 zero\n")
    assert common_mode.main(["common_mode", str(garbled)]) == 1
    assert common_mode.main(["common_mode", str(tmp_path / "absent.dat")]) == 1
