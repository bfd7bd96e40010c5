import numpy as np
import pytest

import latency
import synthetic
import waves

EDGE = 1e-9


def record(tmp_path, levels, delay=2, wrong=None):
    """Input held at levels[n] around edge n; D shows sample n from 0.4 ns after edge n+delay."""
    time = np.arange(0, EDGE + (len(levels) + 1) * synthetic.PERIOD, synthetic.STEP)
    index = np.clip(np.floor((time - EDGE + 0.5e-9) / synthetic.PERIOD).astype(int), 0, len(levels) - 1)
    level = np.array(levels)[index]
    shown = np.clip(np.floor((time - EDGE - 0.4e-9) / synthetic.PERIOD).astype(int) - delay, 0, len(levels) - 1)
    expected = [latency.ideal(value) for value in levels]
    codes = np.array([expected[n][0] for n in shown])
    flags = np.array([expected[n][1] for n in shown]) * synthetic.VDD
    if wrong is not None:
        codes[shown == wrong] ^= 1
    columns = {"time": time, "clk": synthetic.clock(time, EDGE), "srcp": 0.4 + level / 2, "srcn": 0.4 - level / 2,
               **synthetic.code_bits(codes), "ovr": flags}
    synthetic.write(tmp_path / "codes.txt", columns)
    return waves.load(tmp_path / "codes.txt")


LEVELS = [0.0, -0.39375, 0.39375, 0.45, -0.45, 1.8, -1.8, 0.10625, 0.0]


def test_ideal_code_and_clamp():
    assert latency.ideal(-0.39375) == (0, 0)
    assert latency.ideal(0.39375) == (63, 0)
    assert latency.ideal(0.00625) == (32, 0)
    assert latency.ideal(-0.00625) == (31, 0)
    assert latency.ideal(0.45) == (63, 1)
    assert latency.ideal(-0.45) == (0, 1)


def test_two_periods_of_latency_pass(tmp_path):
    assert latency.misses(record(tmp_path, LEVELS), 1, 5, 0.9) == 0


@pytest.mark.parametrize("delay", [1, 3])
def test_a_wrong_latency_misses(tmp_path, delay):
    assert latency.misses(record(tmp_path, LEVELS, delay=delay), 1, 5, 0.9) >= 4


def test_one_wrong_sample_is_one_miss(tmp_path):
    assert latency.misses(record(tmp_path, LEVELS, wrong=3), 1, 5, 0.9) == 1


def test_a_short_record_fails(tmp_path):
    with pytest.raises(ValueError, match="edges"):
        latency.misses(record(tmp_path, LEVELS), 1, 20, 0.9)
