import math

import pytest

from devrix import levels, noise

KT4 = 4 * noise.BOLTZMANN * 300.15


def chain(lna_excess=1.0, tia_share=0.0, harmonic=0.0):
    """A chain whose source alone gives a known baseband density, with the other terms scaled to it."""
    lna = {"rf_gain": 5.0, "port": 0.5, "harmonics": {3: harmonic, 5: 0.0, 7: 0.0}}
    source_at_rf = KT4 * levels.PORT_RESISTANCE * (0.5 * 5.0) ** 2
    lna["onoise"] = lna_excess * source_at_rf
    conversion = {"gain": 100.0, "rf_gain": 5.0}
    tia = {"onoise": tia_share * 2 * source_at_rf * (100.0 / 5.0) ** 2}
    return lna, tia, conversion


def test_noiseless_lna_and_tia_give_zero():
    lna, tia, conversion = chain()
    figures = noise.combine(lna, tia, 27.0, conversion)
    assert figures["nf_dsb_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["noise_chain_gain_db"] == pytest.approx(40.0)


def test_known_lna_excess():
    lna, tia, conversion = chain(lna_excess=2.0)
    assert noise.combine(lna, tia, 27.0, conversion)["nf_dsb_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-6)


def test_known_back_end_share():
    lna, tia, conversion = chain(lna_excess=1.0, tia_share=0.5)
    assert noise.combine(lna, tia, 27.0, conversion)["nf_dsb_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_folded_harmonic_counts_a_ninth():
    lna, tia, conversion = chain(lna_excess=1.0)
    lna["harmonics"][3] = 9 * lna["onoise"]
    assert noise.combine(lna, tia, 27.0, conversion)["nf_dsb_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-6)


def test_mixer_factors():
    assert noise.conversion_fold(3) == pytest.approx(1 / 9)
    assert noise.conversion_fold(5) == pytest.approx(1 / 25)
    assert noise.conversion_fold(2) == pytest.approx(0.0, abs=1e-12)


def test_the_back_end_share_falls_with_the_square_of_the_model_gain():
    lna, tia, conversion = chain(lna_excess=2.0, tia_share=0.5)
    assert noise.combine(lna, tia, 27.0, conversion)["nf_dsb_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-6)
    doubled = noise.combine(lna, tia, 27.0, dict(conversion, gain=200.0, rf_gain=10.0))
    assert doubled["nf_dsb_db"] == pytest.approx(10 * math.log10(2.0 + 0.5 / 4), abs=1e-6)
    assert doubled["noise_chain_gain_db"] == pytest.approx(20 * math.log10(200.0))


def test_noise_below_the_source_fails():
    lna, tia, conversion = chain()
    lna["onoise"] *= 0.5
    with pytest.raises(noise.NoiseError):
        noise.combine(lna, tia, 27.0, conversion)


def test_unprinted_figure_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_printed("tia_onoise = nan\n", "tia_onoise")
    assert noise.read_printed("x = 1.5e-3\n", "x") == pytest.approx(1.5e-3)


def test_missing_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_printed_densities_by_harmonic():
    text = "onoise_1 = 2.0e-09\nonoise_3 = 1.0e-09\n onoise_7 = 4.0e-10\nreal(port) = 0.5\n"
    assert noise.printed_noise(text) == {1: pytest.approx(2e-9), 3: pytest.approx(1e-9), 7: pytest.approx(4e-10)}


def test_printed_densities_need_the_wanted_tone():
    with pytest.raises(noise.NoiseError):
        noise.printed_noise("onoise_3 = 1.0e-09\n")
    with pytest.raises(noise.NoiseError):
        noise.printed_noise("onoise_1 = nan\n")
