import numpy as np
import pytest

import spectrum

COUNT, CYCLES = 128, 13


def tone(cycles, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(COUNT) / COUNT + 0.3)


def test_one_spur_forty_db_down():
    figures = spectrum.figures(tone(CYCLES) + tone(40, 0.01), CYCLES)
    assert figures["sndr_db"] == pytest.approx(40, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40, abs=0.01)
    assert figures["enob"] == pytest.approx((40 - 1.76) / 6.02, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    figures = spectrum.figures(tone(CYCLES) + tone(30, first) + tone(50, second), CYCLES)
    assert figures["sfdr_db"] == pytest.approx(40, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(0.01**2 + 0.003**2), abs=0.01)


@pytest.mark.parametrize("bits, expected", [(6, 37.4), (5, 31.4)])
def test_ideal_quantiser_near_the_textbook_figure(bits, expected):
    levels = 2**bits
    amplitude = 10 ** (-0.5 / 20) * levels / 2
    codes = np.clip(np.floor(levels / 2 + amplitude * np.sin(2 * np.pi * CYCLES * np.arange(COUNT) / COUNT + 0.3)), 0, levels - 1)
    assert spectrum.figures(codes, CYCLES)["sndr_db"] == pytest.approx(expected, abs=1.5)


def test_records_that_cannot_be_judged_fail():
    with pytest.raises(ValueError, match="repeat"):
        spectrum.figures(tone(16), 16)
    with pytest.raises(ValueError, match="no signal"):
        spectrum.figures(tone(40), CYCLES)
    with pytest.raises(ValueError, match="no noise"):
        spectrum.figures(tone(CYCLES), CYCLES)
    with pytest.raises(ValueError):
        spectrum.figures(np.array([]), CYCLES)
