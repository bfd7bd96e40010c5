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
