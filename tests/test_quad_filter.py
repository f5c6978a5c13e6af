import math

import numpy as np
import pytest

from devrix import quad_filter, tones
from tests.test_spectrum import uneven_time


def synthetic_run(f_lo, wanted_ms, blocker_ms, emf_wanted=20e-3, emf_blocker=10e-3, spur=0.0):
    """Source and load currents of a quad with known transconductances, as the deck writes them."""
    time = uneven_time(0.49e-6, 1.5e-6)
    f_wanted = f_lo + tones.WANTED_OFFSET
    f_blocker = f_lo + tones.TX_OFFSET
    source = emf_wanted * np.cos(2 * math.pi * f_wanted * time) + emf_blocker * np.cos(2 * math.pi * f_blocker * time)
    baseband = (wanted_ms * 1e-3 * emf_wanted * np.cos(2 * math.pi * 2e6 * time + 0.3)
                + blocker_ms * 1e-3 * emf_blocker * np.cos(2 * math.pi * 45e6 * time - 1.1)
                + spur * np.cos(2 * math.pi * 43e6 * time))
    return {
        "time": time, "flo": np.full_like(time, f_lo / 1e9),
        "src_p": 0.5 + source / 2, "src_n": 0.5 - source / 2,
        "i_vload_p": baseband, "i_vload_n": -baseband,
    }


@pytest.mark.parametrize("f_lo", [927e6, 958e6])
def test_known_quad(f_lo):
    figures = dict(quad_filter.figures(synthetic_run(f_lo, wanted_ms=1.0, blocker_ms=0.1)))
    assert figures["rejection_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["conversion_ms"] == pytest.approx(1.0, abs=0.01)


def test_blocker_above_wanted_reads_negative():
    figures = dict(quad_filter.figures(synthetic_run(958e6, wanted_ms=0.2, blocker_ms=0.8)))
    assert figures["rejection_db"] == pytest.approx(-12.04, abs=0.05)


def test_neighbour_tone_is_not_counted():
    figures = dict(quad_filter.figures(synthetic_run(958e6, wanted_ms=1.0, blocker_ms=0.1, spur=1e-4)))
    assert figures["rejection_db"] == pytest.approx(20.0, abs=0.05)


def test_missing_file_fails(tmp_path, capsys):
    assert quad_filter.main(["quad_filter", str(tmp_path / "quad_filter.dat")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "quad_filter.dat"
    path.write_text("time flo src_p src_n i(vload_p) i(vload_n)\n0 0.958 0.5 0.5 0 0\n1e-9 0.958 x 0.5 0 0\n")
    assert quad_filter.main(["quad_filter", str(path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "quad_filter.dat"
    path.write_text("time flo src_p src_n i(vload_p)\n0 0.958 0.5 0.5 0\n1e-9 0.958 0.5 0.5 0\n")
    assert quad_filter.main(["quad_filter", str(path)]) == 1
    assert "no column i_vload_n" in capsys.readouterr().err
