import numpy as np
import pytest

import latency
import synthetic
import waves

EDGE = 1e-9
LEVELS = [0.0, -0.39375, 0.39375, 0.45, -0.45, 1.8, -1.8, 0.10625, 0.0]


def record(tmp_path, levels, delay=2, late=None, static=None, overrange=None, held=2):
    """Each level held for `held` samples, changed 0.5 ns before its first edge; D shows sample n from 0.4 ns after
    edge n+delay. `late` spoils the code of a level's first sample, `static` the code of both its samples, and
    `overrange` the OVR of its first sample."""
    sequence = [value for value in levels for _ in range(held)]
    owner = [index for index in range(len(levels)) for _ in range(held)]
    time = np.arange(0, EDGE + (len(sequence) + 4) * synthetic.PERIOD, synthetic.STEP)
    index = np.clip(np.floor((time - EDGE + 0.5e-9) / synthetic.PERIOD).astype(int), 0, len(sequence) - 1)
    level = np.array(sequence)[index]
    shown = np.clip(np.floor((time - EDGE - 0.4e-9) / synthetic.PERIOD).astype(int) - delay, 0, len(sequence) - 1)
    expected = [latency.ideal(value) for value in sequence]
    codes = np.array([expected[n][0] for n in shown])
    flags = np.array([expected[n][1] for n in shown])
    first_of = np.array([n % held == 0 for n in shown])
    of_level = np.array([owner[n] for n in shown])
    if late is not None:
        codes[(of_level == late) & first_of] ^= 1
    if static is not None:
        codes[of_level == static] ^= 1
    if overrange is not None:
        flags[(of_level == overrange) & first_of] ^= 1
    columns = {"time": time, "clk": synthetic.clock(time, EDGE), "srcp": 0.4 + level / 2, "srcn": 0.4 - level / 2,
               **synthetic.code_bits(codes), "ovr": flags * synthetic.VDD}
    synthetic.write(tmp_path / "codes.txt", columns)
    return waves.load(tmp_path / "codes.txt")


def test_ideal_code_and_clamp():
    assert latency.ideal(-0.39375) == (0, 0)
    assert latency.ideal(0.39375) == (63, 0)
    assert latency.ideal(0.00625) == (32, 0)
    assert latency.ideal(-0.00625) == (31, 0)
    assert latency.ideal(0.45) == (63, 1)
    assert latency.ideal(-0.45) == (0, 1)


def test_two_periods_of_latency_pass(tmp_path):
    assert latency.figures(record(tmp_path, LEVELS), 0, len(LEVELS), 0.9) == {"misses": 0, "static_misses": 0}


@pytest.mark.parametrize("delay", [1, 3])
def test_a_wrong_latency_misses(tmp_path, delay):
    assert latency.figures(record(tmp_path, LEVELS, delay=delay), 0, len(LEVELS), 0.9)["misses"] >= 4


def test_one_late_sample_is_one_miss_and_no_static_miss(tmp_path):
    figures = latency.figures(record(tmp_path, LEVELS, late=3), 0, len(LEVELS), 0.9)
    assert figures == {"misses": 1, "static_misses": 0}


def test_a_static_error_is_not_a_late_code(tmp_path):
    figures = latency.figures(record(tmp_path, LEVELS, static=2), 0, len(LEVELS), 0.9)
    assert figures == {"misses": 0, "static_misses": 1}


def test_a_wrong_overrange_flag_alone_is_a_miss(tmp_path):
    figures = latency.figures(record(tmp_path, LEVELS, overrange=4), 0, len(LEVELS), 0.9)
    assert figures == {"misses": 1, "static_misses": 0}


def test_levels_held_one_sample_fail(tmp_path):
    with pytest.raises(ValueError, match="two samples"):
        latency.figures(record(tmp_path, LEVELS, held=1), 0, 4, 0.9)


def test_a_short_record_fails(tmp_path):
    with pytest.raises(ValueError, match="edges"):
        latency.figures(record(tmp_path, LEVELS), 0, 20, 0.9)
