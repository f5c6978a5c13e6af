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


TWIN_LIMITS = """
[[spec]]
name = "iip2_dbm"
about = "IIP2 after trim, model, worst draw"
figure = "trim.iip2_dbm"
min = 55
stretch = true
samples = 2
corners = ["tt_1v80_27c"]
[[spec]]
name = "iip2_every"
about = "IIP2 after trim for every draw"
figure = "trim.iip2_dbm"
min = 55
samples = 2
corners = ["tt_1v80_27c"]
[[spec]]
name = "iip2_before"
about = "IIP2 before trim, model, worst draw"
figure = "trim.iip2_before_dbm"
samples = 2
corners = ["tt_1v80_27c"]
"""


def twin_project(tmp_path, monkeypatch, rows):
    folders = project(tmp_path, monkeypatch, [])
    (tmp_path / "signoff" / "part.limits.toml").write_text(TWIN_LIMITS)
    (tmp_path / "build" / "signoff" / "part" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f'{row},"{where}",{value},dBm,schematic\n' for row, where, value in rows))
    return folders


def test_rows_on_one_figure_with_equal_cells_share_a_line(tmp_path, monkeypatch):
    for order in ((75.9, 48.9), (48.9, 75.9)):
        rows = [(name, f"tt_1v80_27c f_lo=958 sample {index}", value)
                for name in ("iip2_dbm", "iip2_every") for index, value in enumerate(order)]
        lines = results_table.table(twin_project(tmp_path / str(order[0]), monkeypatch, rows)).splitlines()
        twins = [line for line in lines if "iip2_every" in line or "iip2_dbm" in line]
        assert len(twins) == 1
        assert "(`iip2_dbm`, `iip2_every`)" in twins[0] and "| 48.9 dBm |" in twins[0]
        assert "(stretch), 2 mismatch samples (`iip2_dbm`); at least 55 dBm, 2 mismatch samples (`iip2_every`)" in twins[0]


def test_rows_on_one_figure_with_other_cells_keep_their_lines(tmp_path, monkeypatch):
    rows = [("iip2_dbm", "tt_1v80_27c f_lo=958 sample 0", 60.0), ("iip2_every", "tt_1v80_27c f_lo=958 sample 0", 50.0)]
    lines = results_table.table(twin_project(tmp_path, monkeypatch, rows)).splitlines()
    assert sum("iip2_dbm" in line for line in lines) == 1
    assert sum("iip2_every" in line for line in lines) == 1


def test_a_range_does_not_name_a_worst_draw(tmp_path, monkeypatch):
    rows = [("iip2_before", "tt_1v80_27c f_lo=958 sample 0", 62.25), ("iip2_before", "tt_1v80_27c f_lo=958 sample 1", 39.89)]
    line = next(line for line in results_table.table(twin_project(tmp_path, monkeypatch, rows)).splitlines()
                if "iip2_before" in line)
    assert "worst draw" not in line and "lowest and highest draw" in line
    assert "| 39.89 to 62.25 dBm |" in line
    assert results_table.label({"about": "IIP2, worst draw", "min": 55}, "x") == "IIP2, worst draw"


def test_a_range_of_one_value_prints_it_once():
    assert results_table.cell({}, "codes", [-0.2408, -0.2408]) == "-0.2408 codes"
    assert results_table.cell({"min": -2, "max": 2}, "mV", [14.17]) == "14.17 mV"
