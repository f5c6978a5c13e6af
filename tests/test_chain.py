import math
import os

import pytest

from devrix import chain

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
HEADER = os.path.join(CASES, "chain_header.spice")
CELLS = os.path.join(CASES, "chain_cells.spice")


def case(name):
    return os.path.join(CASES, name)


def write_deck(folder, text):
    path = folder / "deck.sp"
    path.write_text(text)
    return str(path)


def test_rc_corner_follows_the_setting(tmp_path):
    corners = {}
    for resistance in (1e3, 2e3):
        folder = tmp_path / str(int(resistance))
        text = chain.run_bench(case("chain_rc.sp"), HEADER, CELLS, str(folder), {"r_series": resistance})
        corners[resistance] = chain.read_printed(text, "corner")
        assert (folder / "rc.dat").stat().st_size > 0
        assert (folder / "chain_rc.log").exists()
    assert corners[1e3] == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-9), rel=0.01)
    assert corners[2e3] == pytest.approx(corners[1e3] / 2, rel=0.01)


def test_header_parameters_win(tmp_path):
    text = chain.run_bench(case("chain_rc.sp"), HEADER, CELLS, str(tmp_path))
    assert chain.read_printed(text, "lo_ghz") == pytest.approx(0.958)
    assert chain.read_printed(text, "supply_v") == pytest.approx(1.8)


def test_composed_deck():
    deck = chain.compose(case("chain_rc.sp"), HEADER, CELLS, {"c_load": "2n"}).splitlines()
    assert deck[0] == "rc low-pass, corner frequency and a data file"
    assert deck[1:3] == [f".include {HEADER}", f".include {CELLS}"]
    assert f".include {os.path.join(chain.ROOT, 'tests/cases/chain_load.spice')}" in deck
    assert ".param r_series=1k c_load=2n" in deck
    assert not any("927e6" in line for line in deck)


@pytest.mark.parametrize("settings, message", [
    ({"r_load": 1}, "no top-level .param r_load"),
    ({"vdd": 1.7}, "belong to the header"),
    ({"r_series": "1 k"}, "cannot set"),
])
def test_bad_setting_fails(settings, message):
    with pytest.raises(chain.SimulationError, match=message):
        chain.compose(case("chain_rc.sp"), HEADER, CELLS, settings)


def test_parameter_set_twice_fails(tmp_path):
    deck = write_deck(tmp_path, "twice\n.param code_i=64\n.param code_i=0\n.end\n")
    with pytest.raises(chain.SimulationError, match="more than once"):
        chain.compose(deck, HEADER, CELLS, {"code_i": 3})


def test_subcircuit_parameter_is_not_set(tmp_path):
    deck = write_deck(tmp_path, "local\n.subckt stage a b\n.param gain=2\n.ends stage\n.end\n")
    with pytest.raises(chain.SimulationError, match="no top-level"):
        chain.compose(deck, HEADER, CELLS, {"gain": 3})


def test_continued_parameter_line(tmp_path):
    deck = write_deck(tmp_path, "continued\n.param first=1\n+ second={first*2}\n.end\n")
    assert ".param first=1 second=5" in chain.compose(deck, HEADER, CELLS, {"second": 5})


def test_garbled_parameter_line_fails(tmp_path):
    deck = write_deck(tmp_path, "garbled\n.param first 1\n.end\n")
    with pytest.raises(chain.SimulationError, match="cannot read"):
        chain.compose(deck, HEADER, CELLS)


def test_missing_title_or_file_fails(tmp_path):
    with pytest.raises(chain.SimulationError, match="no title"):
        chain.compose(write_deck(tmp_path, ".include spice/devrix.spice\n.end\n"), HEADER, CELLS)
    with pytest.raises(chain.SimulationError, match="no file"):
        chain.compose(case("chain_rc.sp"), str(tmp_path / "header.spice"), CELLS)
    with pytest.raises(chain.SimulationError, match="cannot read"):
        chain.compose(str(tmp_path / "none.sp"), HEADER, CELLS)


def test_ngspice_error_fails_and_keeps_the_log(tmp_path):
    with pytest.raises(chain.SimulationError, match="chain_broken.log"):
        chain.run_bench(case("chain_broken.sp"), HEADER, CELLS, str(tmp_path))
    assert "no_such_stage" in (tmp_path / "chain_broken.log").read_text()


def test_missing_output_fails(tmp_path):
    (tmp_path / "silent.dat").write_text("left from an earlier run\n")
    with pytest.raises(chain.SimulationError, match="wrote no silent.dat"):
        chain.run_bench(case("chain_silent.sp"), HEADER, CELLS, str(tmp_path))


def test_time_out_fails_and_keeps_the_log(tmp_path):
    with pytest.raises(chain.SimulationError, match="did not finish"):
        chain.run_bench(case("chain_long.sp"), HEADER, CELLS, str(tmp_path), minutes=0.05)
    assert (tmp_path / "chain_long.log").exists()


def test_command_line(tmp_path, capsys):
    arguments = ["chain", case("chain_rc.sp"), "--header", HEADER, "--netlist", CELLS, "--folder", str(tmp_path),
                 "--set", "r_series=2k"]
    assert chain.main(arguments) == 0
    assert (tmp_path / "rc.dat").exists()
    assert "r_series=2k" in (tmp_path / "chain_rc.sp").read_text()
    assert chain.main(arguments[:-1] + ["r_load=2k"]) == 1
    assert "r_load" in capsys.readouterr().err


def test_printed_value():
    assert chain.read_printed("corner              =  7.957732e+04\n", "corner") == pytest.approx(7.957732e4)
    with pytest.raises(chain.SimulationError):
        chain.read_printed("corner = nan\n", "corner")


def test_command_environment_reads_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells/netlist.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/one")
    monkeypatch.setenv("SIGNOFF_TEMP", "-30")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    folder, header, netlist, settings = chain.command_environment(("TEMP", "VDD"))
    assert (folder, header, netlist) == ("/runs/one", "/kit/header.spice", "/cells/netlist.spice")
    assert settings == {"TEMP": "-30", "VDD": "1.7"}
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(chain.SimulationError, match="SIGNOFF_VDD"):
        chain.command_environment(("TEMP", "VDD"))
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(chain.SimulationError, match="SIGNOFF_NETLIST"):
        chain.command_environment(())


def test_preset_on_a_missing_node_fails(tmp_path):
    with pytest.raises(chain.SimulationError, match="non-existent node"):
        chain.run_bench(case("chain_missing_node.sp"), HEADER, CELLS, str(tmp_path))


def test_missing_node_lines():
    log = "Circuit: x\nWarning : IC on non-existent node xdut.gone, ignored\nNo. of Data Rows : 3\n"
    assert chain.missing_nodes(log) == ["Warning : IC on non-existent node xdut.gone, ignored"]
    assert chain.missing_nodes("Circuit: x\nNo. of Data Rows : 3\n") == []
