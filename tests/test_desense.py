import numpy as np
import pytest

from devrix import desense, spectrum
from tests.test_whole import synthetic_run

BLOCKER_START = 1.0e-6


def one_transient(quiet_gains, blocked_gains, f_lo=958e6, stop=2.0e-6):
    """The quiet case up to the blocker's start, then the blocked case to the end of the run."""
    quiet = synthetic_run(f_lo, *quiet_gains, start=0.49e-6, stop=BLOCKER_START)
    blocked = synthetic_run(f_lo, *blocked_gains, start=BLOCKER_START + 20e-12, stop=stop)
    data = {name: np.concatenate((quiet[name], blocked[name])) for name in quiet}
    data["ton"] = np.full_like(data["time"], BLOCKER_START * 1e6)
    return data


def test_known_drop_in_both_orders():
    quiet = (60.0, 60.0)
    blocked = (60.0 * 10 ** (-0.5 / 20), 60.0 * 10 ** (-1.5 / 20))
    rows = dict(desense.figures(one_transient(quiet, blocked)))
    assert rows["desense_i_db"] == pytest.approx(0.5, abs=0.02)
    assert rows["desense_q_db"] == pytest.approx(1.5, abs=0.02)
    swapped = dict(desense.figures(one_transient(blocked, quiet)))
    assert swapped["desense_i_db"] == pytest.approx(-0.5, abs=0.02)
    values = [value for name, value in desense.figures(one_transient(quiet, blocked)) if name == "desense_db"]
    assert sorted(values) == pytest.approx([0.5, 1.5], abs=0.02)


def test_no_settling_after_the_blocker_fails():
    with pytest.raises(spectrum.MeasurementError, match="settling"):
        desense.figures(one_transient((60.0, 60.0), (60.0, 60.0), stop=1.9e-6))


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    assert desense.main(["desense", str(tmp_path / "desense.dat")]) == 1
    assert "cannot read" in capsys.readouterr().err
    path = tmp_path / "desense.dat"
    path.write_text("time flo rf_p\n0 0.958 0\n1e-9 0.958 0\n")
    assert desense.main(["desense", str(path)]) == 1
    assert "no column ton" in capsys.readouterr().err
