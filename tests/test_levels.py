import pytest

from devrix import chain, levels


def test_known_levels(tmp_path):
    path = tmp_path / "levels.spice"
    path.write_text("* levels\n.param lo_frequency=958e6\n.param bias_a=0.7 common=0.5\n"
                    ".param gate_start={bias_a-0.21*vdd}\n.subckt cell a b\n.param inner=3\n.ends cell\n")
    assert levels.read(str(path)) == {"lo_frequency": 958e6, "bias_a": 0.7, "common": 0.5}


def test_the_project_levels():
    assert levels.LO_FREQUENCY == 958e6
    assert levels.BIAS_B == 0.7
    assert levels.RESET_CODE == 64
    assert levels.PORT_RESISTANCE == 100.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(chain.SimulationError):
        levels.read(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("line", [".param bias_a=0.7v", ".param bias_a", ".param bias_a=0.7 stray"])
def test_garbled_level_fails(tmp_path, line):
    path = tmp_path / "levels.spice"
    path.write_text(f"* levels\n{line}\n")
    with pytest.raises(chain.SimulationError):
        levels.read(str(path))


def test_missing_level_fails():
    with pytest.raises(chain.SimulationError):
        levels.level({"bias_a": 0.7}, "bias_b")
