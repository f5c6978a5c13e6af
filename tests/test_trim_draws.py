import importlib.util
import math
import pathlib

import pytest

from devrix import model, spectrum, trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_draws", ROOT / "scripts" / "trim_draws.py")
trim_draws = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_draws)

HEADER = "* tt_1v80_27c f_lo=958000000.0\n.param MC_MM_SWITCH={switch}\n.option seed={seed} \n.temp 27\n"


def draw_folder(root, name, seed, switch=1):
    folder = root / "spec" / "trim" / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER.format(seed=seed, switch=switch))
    return folder


def test_iip2_known_answer():
    # 1 mV of IM2 over a gain of 100 per volt of emf is 10 uV of emf, -99.03 dBm from 100 ohm
    assert trim_draws.iip2_dbm(1e-3, 100.0, -22.0) == pytest.approx(-44.0 + 99.03, abs=0.01)
    assert trim_draws.iip2_dbm(2e-3 * 1j, -100.0, -22.0) == pytest.approx(55.03 - 6.02, abs=0.01)
    assert trim_draws.iip2_dbm(1e-3, 200.0, -22.0) == pytest.approx(55.03 + 6.02, abs=0.01)
    with pytest.raises(spectrum.MeasurementError):
        trim_draws.iip2_dbm(0.0, 100.0, -22.0)


def test_model_refers_im2_the_same_way(monkeypatch):
    monkeypatch.setattr(model, "baseband", lambda condition, setting, f_lo, offset: {"i": 30 + 4j, "q": -25.0})
    monkeypatch.setattr(model, "im2", lambda condition, setting, f_lo, tone: {"i": 2e-4j, "q": 7e-4})
    found = model.iip2_dbm({}, {}, 958e6, -22.0)
    assert found["i"] == pytest.approx(trim_draws.iip2_dbm(2e-4j, 30 + 4j, -22.0))
    assert found["q"] == pytest.approx(trim_draws.iip2_dbm(7e-4, -25.0, -22.0))


def test_draws_by_seed(tmp_path):
    for seed in (3, 1, 2):
        draw_folder(tmp_path, f"tt_1v80_27c_f_lo_958000000.0_sample_{seed}", seed)
    draw_folder(tmp_path, "tt_1v80_27c_f_lo_958000000.0", 1, switch=0)
    found = trim_draws.draws(str(tmp_path))
    assert list(found) == [1, 2, 3]
    assert found[2].endswith("sample_2")


def test_draws_need_mismatch_and_every_seed(tmp_path):
    draw_folder(tmp_path, "tt_1v80_27c_sample_1", 1)
    draw_folder(tmp_path, "tt_1v80_27c_sample_2", 2)
    with pytest.raises(spectrum.MeasurementError):
        trim_draws.draws(str(tmp_path))
    draw_folder(tmp_path, "tt_1v80_27c_sample_3", 3, switch=0)
    with pytest.raises(spectrum.MeasurementError, match="no seeded"):
        trim_draws.draws(str(tmp_path))


def test_lo_frequency_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(seed=1, switch=1) + ".param f_lo=958000000.0\n")
    assert trim_draws.lo_frequency(str(header)) == 958e6
    header.write_text(HEADER.format(seed=1, switch=1))
    with pytest.raises(spectrum.MeasurementError):
        trim_draws.lo_frequency(str(header))


def test_pick_takes_the_trim_bench_pair(monkeypatch):
    monkeypatch.setattr(trim, "figures", lambda nominal, corner, f_lo: [("code_i", 71.0), ("code_q", 50.0),
                                                                        ("iip2_pass", 1.0)])
    assert trim_draws.pick({}, 958e6) == {"i": 71, "q": 50}
    monkeypatch.setattr(trim, "figures", lambda nominal, corner, f_lo: [("code_i", 71.0)])
    with pytest.raises(spectrum.MeasurementError):
        trim_draws.pick({}, 958e6)
    monkeypatch.setattr(trim, "figures", lambda nominal, corner, f_lo: [("code_i", 71.0), ("code_q", 128.0)])
    with pytest.raises(spectrum.MeasurementError):
        trim_draws.pick({}, 958e6)


def result(measured, modelled, chain_offset=0.5):
    return {"codes": {"i": 60, "q": 70}, "offsets": {"blocks": {"i": 0.5, "q": -1.2}, "chain": {"i": chain_offset, "q": -1.2}},
            "model": modelled, "transistors": measured}


@pytest.mark.parametrize("measured, modelled", [({"i": 70.0, "q": 62.0}, {"i": 73.5, "q": 62.0}),
                                                ({"i": 73.5, "q": 62.0}, {"i": 70.0, "q": 62.0}),
                                                ({"i": 70.0, "q": math.inf}, {"i": 70.0, "q": 62.0})])
def test_a_miss_in_either_order_is_listed(measured, modelled):
    lines, agrees = trim_draws.report(1, result(measured, modelled))
    assert not agrees
    assert sum("(miss)" in line for line in lines) == 1


def test_agreement_within_three_db_and_the_same_draw():
    lines, agrees = trim_draws.report(2, result({"i": 70.0, "q": 64.9}, {"i": 72.9, "q": 62.0}))
    assert agrees
    assert "IIP2 q: transistors 64.90 dBm, model 62.00 dBm, difference +2.90 dB" in lines[3]
    lines, agrees = trim_draws.report(2, result({"i": 70.0, "q": 62.0}, {"i": 70.0, "q": 62.0}, chain_offset=0.15))
    assert not agrees
    assert "(different draws)" in lines[0]
