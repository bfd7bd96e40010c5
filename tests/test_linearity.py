import numpy as np
import pytest

import linearity


def ramp(widths):
    """Codes of an ideal ramp with the given hits per code; the end codes get extra hits, as overdrive gives."""
    return np.repeat(np.arange(64), widths)


def test_ideal_ramp_has_no_error():
    widths = np.full(64, 4)
    widths[[0, 63]] = 10
    figures = linearity.figures(ramp(widths))
    assert figures == {"missing_codes": 0, "dnl_max_lsb": 0.0, "inl_max_lsb": 0.0}


def test_a_missing_code_reads_as_minus_one_lsb():
    widths = np.full(64, 4)
    widths[20], widths[21] = 0, 8
    figures = linearity.figures(ramp(widths))
    assert figures["missing_codes"] == 1
    assert figures["dnl_max_lsb"] == pytest.approx(1.0)
    assert figures["inl_max_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("wide, narrow", [(10, 50), (50, 10)])
def test_inl_is_the_largest_edge_error_either_way(wide, narrow):
    widths = np.full(64, 4)
    widths[wide], widths[narrow] = 6, 2
    figures = linearity.figures(ramp(widths))
    assert figures["dnl_max_lsb"] == pytest.approx(0.5)
    assert figures["inl_max_lsb"] == pytest.approx(0.5)
    assert figures["missing_codes"] == 0


def test_unreadable_records_fail():
    with pytest.raises(ValueError):
        linearity.figures(np.array([], dtype=int))
    with pytest.raises(ValueError, match="outside"):
        linearity.figures(np.array([0, 64]))
    with pytest.raises(ValueError, match="never"):
        linearity.figures(np.array([0, 0, 63]))


def ramp_through(gain, offset_lsb, start=-0.45, step=0.003):
    """Codes of an ideal converter with the given gain and offset on a ramp from start by step."""
    inputs = start + step * np.arange(300)
    codes = np.floor((gain * inputs + offset_lsb * 0.0125 + 0.4) / 0.0125).astype(int)
    return np.clip(codes, 0, 63)


def test_an_ideal_ramp_has_no_gain_or_offset_error():
    figures = linearity.transfer(ramp_through(1.0, 0.0), -0.45, 0.003)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=0.5)
    assert figures["offset_lsb"] == pytest.approx(0, abs=0.15)


@pytest.mark.parametrize("gain, offset", [(0.9, 2.0), (1.1, -2.0)])
def test_gain_and_offset_are_read_with_their_signs(gain, offset):
    figures = linearity.transfer(ramp_through(gain, offset), -0.45, 0.003)
    assert figures["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=0.5)
    assert figures["offset_lsb"] == pytest.approx(offset / gain, abs=0.15)


def test_a_falling_ramp_fails():
    with pytest.raises(ValueError, match="rise"):
        linearity.transfer(ramp_through(1.0, 0.0), -0.45, -0.003)
