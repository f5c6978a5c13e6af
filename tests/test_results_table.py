import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

LIMITS = """
[[spec]]
name = "gain"
about = "Gain"
figure = "whole.gain_db"
min = 30
[[spec]]
name = "s11"
about = "S11"
figure = "whole.s11_db"
max = -10
[[spec]]
name = "offset"
about = "Offset"
figure = "match.offset_codes"
min = -63
max = 62
samples = 20
corners = ["tt_1v80_27c", "ss_1v70_m30c", "ff_1v90_85c"]
"""

CONFIG = """include = "signoff/part.limits.toml"
[[cell]]
name = "quad"
layout = "build/layout/quad.gds"
[[bench]]
name = "whole"
deck = "benches/whole.sp"
[[bench]]
name = "match"
deck = "benches/match.sp"
"""


def project(tmp_path, monkeypatch, rows, deck_holds_quad=True):
    tmp_path.mkdir(parents=True, exist_ok=True)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "signoff" / "part.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "part.toml").write_text(CONFIG)
    (tmp_path / "benches" / "whole.sp").write_text("whole\n.include spice/top.spice\nxdut a b top\n")
    (tmp_path / "spice" / "top.spice").write_text(
        ".subckt top a b\n" + ("xq a b quad\n" if deck_holds_quad else "r1 a b 1k\n") + ".ends\n")
    (tmp_path / "benches" / "match.sp").write_text("match\nxl a b ladder\n")
    folder = tmp_path / "build" / "signoff" / "part"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f'{row},"{where}",{value},dB,schematic\n' for row, where, value in rows))
    (folder / "report.json").write_text(json.dumps({"figures": {"quad.area_um2": 173784.0}}))
    return [str(folder)]


def test_worst_in_both_orders(tmp_path, monkeypatch):
    for order in ((40.5, 39.6), (39.6, 40.5)):
        folders = project(tmp_path / str(order[0]), monkeypatch,
                          [("gain", "tt_1v80_27c f_lo=927", order[0]), ("gain", "tt_1v80_27c f_lo=958", order[1]),
                           ("s11", "tt_1v80_27c f_lo=927", -23.0), ("s11", "tt_1v80_27c f_lo=958", -15.3)])
        text = results_table.table(folders)
        assert "| 39.6 dB |" in text
        assert "| -15.3 dB |" in text


def test_both_limits_give_the_range_and_the_view_follows_the_drawn_cell(tmp_path, monkeypatch):
    folders = project(tmp_path, monkeypatch,
                      [("gain", "tt_1v80_27c f_lo=958", 40.0),
                       ("offset", "tt_1v80_27c, 3sigma of 20 samples", 13.5),
                       ("offset", "tt_1v80_27c, 3sigma of 20 samples", -13.1)])
    lines = results_table.table(folders).splitlines()
    gain = next(line for line in lines if "`gain`" in line)
    offset = next(line for line in lines if "`offset`" in line)
    assert gain.endswith("| extracted core |")
    assert "| -13.1 to 13.5 dB |" in offset and offset.endswith("| schematic |")
    assert "| not run |" in offset
    assert any("quad" in line and "0.1738 mm2" in line for line in lines)


def test_view_is_schematic_without_the_drawn_cell(tmp_path, monkeypatch):
    folders = project(tmp_path, monkeypatch, [("gain", "tt_1v80_27c f_lo=958", 40.0)], deck_holds_quad=False)
    gain = next(line for line in results_table.table(folders).splitlines() if "`gain`" in line)
    assert gain.endswith("| schematic |")


def test_missing_run_fails(tmp_path, monkeypatch):
    folders = project(tmp_path, monkeypatch, [("gain", "tt_1v80_27c f_lo=958", 40.0)])
    (tmp_path / "build" / "signoff" / "part" / "spec" / "values.csv").unlink()
    with pytest.raises(OSError):
        results_table.table(folders)
    with pytest.raises(KeyError):
        project(tmp_path / "other", monkeypatch, [("unknown_row", "tt_1v80_27c", 1.0)])
        results_table.table([str(tmp_path / "other" / "build" / "signoff" / "part")])


def test_model_and_logic_benches_name_their_own_view():
    record = {"netlist": "schematic"}
    assert results_table.view(record, {"figure": "trim.iip2_pass"}, {"trim"}) == "model of the extracted core"
    assert results_table.view(record, {"figure": "logic_sim.failures"}, set()) == "RTL in Icarus"
    assert results_table.view(record, {"figure": "whole.gain_db"}, {"whole"}) == "extracted core"
    assert results_table.view({"netlist": "layout"}, {"figure": "ladder.span_mv"}, set()) == "extracted"


def test_a_row_without_limits_gives_its_range():
    assert results_table.cell({}, "dBm", [62.25, 39.9, 50.0]) == "39.9 to 62.25 dBm"
    assert results_table.cell({"min": 55}, "dBm", [62.25, 39.9]) == "39.9 dBm"
    assert results_table.cell({"max": 1}, "dB", [0.2, 0.45]) == "0.45 dB"
