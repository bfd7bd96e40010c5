import numpy as np
import pytest

import synthetic
import waves


def test_codes_read_each_bit_with_its_weight(tmp_path):
    time = np.arange(0, 10e-9, synthetic.STEP)
    codes = np.where(time < 5e-9, 37, 26)
    synthetic.write(tmp_path / "r.txt", {"time": time, **synthetic.code_bits(codes)})
    columns = waves.load(tmp_path / "r.txt")
    assert waves.codes(columns, [2e-9, 8e-9], 0.9).tolist() == [37, 26]


def test_rising_and_falling_edges_are_interpolated():
    time = np.linspace(0, 4, 5)
    values = np.array([0, 2, 0, 2, 0.0])
    assert waves.rising_edges(time, values, 1).tolist() == pytest.approx([0.5, 2.5])
    assert waves.falling_edges(time, values, 1).tolist() == pytest.approx([1.5, 3.5])


def test_missing_garbled_and_short_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        waves.load(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("time v(d0)\n0 0\n1e-9 zz\n2e-9 0\n")
    with pytest.raises(ValueError, match="unreadable"):
        waves.load(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("time v(d0)\n0 0\n")
    with pytest.raises(ValueError, match="fewer"):
        waves.load(tmp_path / "short.txt")
    (tmp_path / "ragged.txt").write_text("time v(d0)\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(ValueError):
        waves.load(tmp_path / "ragged.txt")


def test_an_instant_outside_the_record_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="outside"):
        waves.sample(time, time, [2.5])


def test_a_missing_bit_fails(tmp_path):
    time = np.arange(0, 2e-9, synthetic.STEP)
    bits = synthetic.code_bits(np.zeros(time.size, dtype=int))
    del bits["d4"]
    synthetic.write(tmp_path / "r.txt", {"time": time, **bits})
    with pytest.raises(ValueError, match="d4"):
        waves.codes(waves.load(tmp_path / "r.txt"), [1e-9], 0.9)


def latch_record(tmp_path, level):
    time = np.arange(0, 10e-9, synthetic.STEP)
    columns = {"time": time, **{name: np.full(time.size, synthetic.VDD * (index % 2)) for index, name in enumerate(waves.LATCHES)}}
    columns["xdut.c07"] = np.where(time < 5e-9, level, synthetic.VDD)
    synthetic.write(tmp_path / "l.txt", columns)
    return waves.load(tmp_path / "l.txt")


def test_latches_at_a_rail_pass_and_a_middle_level_fails(tmp_path):
    waves.check_resolved(latch_record(tmp_path, 0.05), 2e-9, synthetic.VDD)
    with pytest.raises(ValueError, match="c07"):
        waves.check_resolved(latch_record(tmp_path, 0.9), 2e-9, synthetic.VDD)
    waves.check_resolved(latch_record(tmp_path, 0.9), 8e-9, synthetic.VDD)


def test_a_record_without_latch_columns_fails(tmp_path):
    time = np.arange(0, 10e-9, synthetic.STEP)
    synthetic.write(tmp_path / "r.txt", {"time": time, "xdut.c00": time * 0})
    with pytest.raises(ValueError, match="c01"):
        waves.check_resolved(waves.load(tmp_path / "r.txt"), 2e-9, synthetic.VDD)


def test_the_period_comes_from_the_clock(tmp_path):
    time = np.arange(0, 40e-9, synthetic.STEP)
    synthetic.write(tmp_path / "c.txt", {"time": time, "clk": synthetic.clock(time)})
    assert waves.period(waves.load(tmp_path / "c.txt"), 0.9) == pytest.approx(synthetic.PERIOD, rel=1e-3)
    synthetic.write(tmp_path / "s.txt", {"time": time[:200], "clk": synthetic.clock(time[:200])})
    with pytest.raises(ValueError, match="three"):
        waves.period(waves.load(tmp_path / "s.txt"), 0.9)
