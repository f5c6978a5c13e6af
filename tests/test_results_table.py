import importlib.util
import pathlib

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
"""


def write(tmp_path, rows):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,schematic\n"
                                                             for row, where, value in rows))
    return str(values), (str(config),)


def test_worst_in_both_orders(tmp_path):
    for order in ((40.5, 39.6), (39.6, 40.5)):
        values, configs = write(tmp_path, [("gain", "tt_1v80_27c f_lo=927", order[0]),
                                           ("gain", "tt_1v80_27c f_lo=958", order[1]),
                                           ("s11", "tt_1v80_27c f_lo=927", -23.0),
                                           ("s11", "tt_1v80_27c f_lo=958", -15.3)])
        text = results_table.table(values, configs)
        assert "| 39.6 dB |" in text
        assert "| -15.3 dB |" in text
