import math

import pytest

from devrix import desense, spectrum
from tests.test_whole import synthetic_run


def test_known_drop_in_both_orders():
    quiet = synthetic_run(958e6, gain_i=60.0, gain_q=60.0)
    blocked = synthetic_run(958e6, gain_i=60.0 * 10 ** (-0.5 / 20), gain_q=60.0 * 10 ** (-1.5 / 20))
    rows = dict(desense.figures(quiet, blocked))
    assert rows["desense_i_db"] == pytest.approx(0.5, abs=0.02)
    assert rows["desense_q_db"] == pytest.approx(1.5, abs=0.02)
    swapped = dict(desense.figures(blocked, quiet))
    assert swapped["desense_i_db"] == pytest.approx(-0.5, abs=0.02)
    values = [value for name, value in desense.figures(quiet, blocked) if name == "desense_db"]
    assert sorted(values) == pytest.approx([0.5, 1.5], abs=0.02)


def test_runs_at_other_lo_fail():
    with pytest.raises(spectrum.MeasurementError):
        desense.figures(synthetic_run(958e6), synthetic_run(927e6))


def test_missing_run_fails(tmp_path, capsys):
    assert desense.main(["desense", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
