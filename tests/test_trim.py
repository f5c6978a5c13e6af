import pytest

from devrix import model, trim
from tests.test_model import HALF_P, condition

LSB = 0.111e-3


def shifted(codes_i, codes_q):
    steps = {("i", name): codes_i * LSB for name in HALF_P}
    steps.update({("q", name): codes_q * LSB for name in HALF_P})
    return condition(steps)


def figures(nominal, corner):
    return trim.figures(nominal, corner, 958e6)


def values(rows, name):
    return [value for key, value in rows if key == name]


def test_codes_at_the_nulls_and_the_worse_quad_reported():
    draw = shifted(10.0, -3.0)
    rows = dict(figures(draw, draw))
    assert rows["code_i"] == 74 and rows["code_q"] == 61
    assert rows["imbalance_i_codes"] == pytest.approx(10.0, abs=0.3)
    assert rows["imbalance_q_codes"] == pytest.approx(-3.0, abs=0.3)
    assert rows["imbalance_codes"] == pytest.approx(10.0, abs=0.3)
    assert rows["iip2_trimmed_dbm"] == min(rows["iip2_trimmed_i_dbm"], rows["iip2_trimmed_q_dbm"])
    assert rows["lever_condition"] < 2
    assert rows["lever_i_code_q_mv"] > 0.2 * rows["lever_i_code_i_mv"]

    other = shifted(-3.0, 10.0)
    rows = dict(figures(other, other))
    assert rows["imbalance_codes"] == pytest.approx(10.0, abs=0.3)
    assert rows["iip2_trimmed_dbm"] == min(rows["iip2_trimmed_i_dbm"], rows["iip2_trimmed_q_dbm"])


def test_a_whole_code_of_imbalance_trims_far_better_than_half_a_code():
    whole = dict(figures(shifted(10.0, 10.0), shifted(10.0, 10.0)))
    half = dict(figures(shifted(10.5, 10.5), shifted(10.5, 10.5)))
    assert whole["iip2_trimmed_dbm"] > half["iip2_trimmed_dbm"] + 20
    assert whole["iip2_untrimmed_dbm"] < whole["iip2_trimmed_dbm"] - 20


def test_the_code_is_held_when_the_null_moves_at_the_corner():
    nominal, corner = shifted(10.0, 0.0), shifted(14.0, 0.0)
    rows = dict(figures(nominal, corner))
    assert rows["code_i"] == 74
    assert rows["held_i_codes"] == pytest.approx(-4.0, abs=0.3)
    assert rows["held_q_codes"] == pytest.approx(0.0, abs=0.3)
    assert rows["iip2_pass"] == (1.0 if rows["iip2_trimmed_dbm"] >= trim.IIP2_LIMIT_DBM else 0.0)
    assert rows["iip2_trimmed_dbm"] < dict(figures(nominal, nominal))["iip2_trimmed_dbm"] - 20


def test_a_null_outside_the_span_reads_beyond_it_and_fails_the_trim():
    draw = shifted(80.0, 0.0)
    rows = dict(figures(draw, draw))
    assert rows["code_i"] == 127
    assert rows["imbalance_i_codes"] == pytest.approx(80.0, abs=1.0)
    assert rows["imbalance_codes"] == pytest.approx(80.0, abs=1.0)
    assert rows["iip2_pass"] == 0.0


def test_trim_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 1
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.delenv("SIGNOFF_F_LO", raising=False)
    assert trim.main() == 1
