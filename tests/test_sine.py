import numpy as np
import pytest

import sine
import synthetic
import waves

EDGE = 1e-9


def record(tmp_path, codes, delay=2):
    time = np.arange(0, EDGE + (len(codes) + 4) * synthetic.PERIOD, synthetic.STEP)
    shown = np.clip(np.floor((time - EDGE - 0.4e-9) / synthetic.PERIOD).astype(int) - delay, 0, len(codes) - 1)
    synthetic.write(tmp_path / "codes.txt", {"time": time, "clk": synthetic.clock(time, EDGE), **synthetic.code_bits(np.array(codes)[shown])})
    return waves.load(tmp_path / "codes.txt")


def test_sample_n_is_read_after_edge_n_plus_2(tmp_path):
    codes = list(range(5, 25))
    assert sine.output_codes(record(tmp_path, codes), 3, 10, 0.9).tolist() == codes[3:13]


def test_a_one_period_slip_is_seen(tmp_path):
    codes = list(range(5, 25))
    assert sine.output_codes(record(tmp_path, codes, delay=1), 3, 10, 0.9).tolist() == codes[4:14]


def test_too_few_edges_fail(tmp_path):
    with pytest.raises(ValueError, match="edges"):
        sine.output_codes(record(tmp_path, list(range(10))), 3, 15, 0.9)


def test_segments_continue_one_record():
    parts = sine.segment_parameters(4, 128, 4)
    assert [part["shift"] for part in parts] == [0, 32, 64, 96]
    assert all(part["samples"] == 32 and part["first"] == 4 for part in parts)
    with pytest.raises(ValueError, match="equal"):
        sine.segment_parameters(4, 128, 5)
