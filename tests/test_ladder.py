import numpy as np
import pytest

from devrix import ladder, spectrum

LSB = 0.111e-3
CODES = np.arange(128)


def transfer_with_steps(widened=(), lsb=LSB):
    """Out minus mid of a ladder whose listed steps (code to code + 1) are wider by the given LSB."""
    steps = np.full(127, lsb)
    for code, extra in widened:
        steps[code] += extra * lsb
    difference = np.concatenate([[0.0], np.cumsum(steps)])
    return difference - difference[64]


def as_dict(rows):
    grouped = {}
    for name, value in rows:
        grouped.setdefault(name, []).append(value)
    return grouped


def test_ideal_ladder():
    figures = as_dict(ladder.figures(CODES, transfer_with_steps()))
    assert figures["span_mv"][0] == pytest.approx(128 * LSB * 1e3, rel=1e-9)
    assert figures["lsb_mv"][0] == pytest.approx(LSB * 1e3, rel=1e-9)
    assert figures["midscale_mv"][0] == pytest.approx(0.0, abs=1e-12)
    assert figures["dnl_lsb"] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_wide_midscale_step():
    difference = transfer_with_steps([(63, 0.4)])
    lsb = (difference[-1] - difference[0]) / 127
    figures = as_dict(ladder.figures(CODES, difference, "_i"))
    assert figures["lsb_i_mv"][0] == pytest.approx((127 + 0.4) / 127 * LSB * 1e3, rel=1e-9)
    assert figures["dnl_high_i_lsb"][0] == pytest.approx(1.4 * LSB / lsb - 1, rel=1e-9)
    assert figures["dnl_high_i_lsb"][0] == pytest.approx(0.3956, abs=1e-3)
    assert figures["dnl_low_i_lsb"][0] == pytest.approx(LSB / lsb - 1, rel=1e-9)


@pytest.mark.parametrize("wide, narrow", [(10, 100), (100, 10)])
def test_both_extremes_in_either_order(wide, narrow):
    difference = transfer_with_steps([(wide, 0.3), (narrow, -0.7)])
    figures = as_dict(ladder.figures(CODES, difference))
    low, high = sorted(figures["dnl_lsb"])
    assert high == pytest.approx(1.3 * 127 / 126.6 - 1, rel=1e-9)
    assert low == pytest.approx(0.3 * 127 / 126.6 - 1, rel=1e-9)
    assert figures["dnl_high_lsb"] == [high]
    assert figures["dnl_low_lsb"] == [low]


def test_falling_transfer_fails():
    with pytest.raises(spectrum.MeasurementError, match="does not rise"):
        ladder.figures(CODES, -transfer_with_steps())


def test_missing_code_fails():
    with pytest.raises(spectrum.MeasurementError, match="codes 0 to 127"):
        ladder.figures(CODES[:-1], transfer_with_steps()[:-1])


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "ladder.dat"
    lines = [" code diff"] + [f" {code} {value:.9e}" for code, value in zip(CODES, transfer_with_steps())]
    lines[40] = " 39 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert ladder.main(["ladder", str(path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert ladder.main(["ladder", str(tmp_path / "absent.dat")]) == 1
    assert "cannot read" in capsys.readouterr().err
