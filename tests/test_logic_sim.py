import os

import pytest

from devrix import logic_sim, spectrum

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_sim")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_counts():
    assert logic_sim.parse(case("counts.log")) == [("failures", 3), ("unknown_outputs", 1), ("checks", 3098)]


def test_counts_in_either_order():
    lines = case("counts.log").splitlines()
    assert dict(logic_sim.parse("\n".join(reversed(lines)))) == {"failures": 3, "unknown_outputs": 1, "checks": 3098}


def test_missing_count_fails():
    with pytest.raises(spectrum.MeasurementError, match="unknown_outputs"):
        logic_sim.parse(case("missing.log"))


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_garbled_count_fails(value):
    text = case("garbled.log").replace("failures = x", f"failures = {value}")
    with pytest.raises(spectrum.MeasurementError, match="failures"):
        logic_sim.parse(text)


def test_repeated_count_fails():
    with pytest.raises(spectrum.MeasurementError, match="twice"):
        logic_sim.parse(case("counts.log") + "failures = 0\n")


def test_bench_that_checked_nothing_fails():
    with pytest.raises(spectrum.MeasurementError, match="checked nothing"):
        logic_sim.parse(case("counts.log").replace("checks = 3098", "checks = 0"))


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_sim.main(["logic_sim"]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_sim.main(["logic_sim", str(tmp_path / "nothing.sv")]) == 1


@pytest.mark.parametrize("source", ["broken.sv", "stops_early.sv", "silent.sv"])
def test_failed_build_or_run_fails(source, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_sim.main(["logic_sim", os.path.join(CASES, source)]) == 1
    assert capsys.readouterr().out == ""
