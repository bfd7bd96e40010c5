import numpy as np
import pytest

import synthetic
import wake
import waves

STEP = 1.25e-9


def record(tmp_path, pd_falls, good_from, glitch=None, end=120e-9, settled=56, falls=1):
    time = np.arange(0, end, synthetic.STEP)
    codes = np.where(time >= good_from, settled, 0)
    if glitch is not None:
        codes[(time >= glitch) & (time < glitch + 0.2e-9)] = settled - 3
    pd = np.where(time < pd_falls, synthetic.VDD, 0.0)
    if falls == 2:
        pd[(time > pd_falls + 10e-9) & (time < pd_falls + 12e-9)] = synthetic.VDD
    synthetic.write(tmp_path / "codes.txt", {"time": time, "clk": synthetic.clock(time), "pd": pd, **synthetic.code_bits(codes)})
    return waves.load(tmp_path / "codes.txt")


def test_wake_counts_from_pd_to_the_first_good_code_plus_the_phase_step(tmp_path):
    figure = wake.wake_time(record(tmp_path, 20e-9, 50e-9), 0.9, synthetic.PERIOD, STEP)
    assert figure == pytest.approx(30e-9 + STEP, abs=50e-12)


def test_a_late_glitch_sets_the_wake_time(tmp_path):
    figure = wake.wake_time(record(tmp_path, 20e-9, 50e-9, glitch=70e-9), 0.9, synthetic.PERIOD, STEP)
    assert figure == pytest.approx(50.2e-9 + STEP, abs=50e-12)


def test_one_lsb_from_the_settled_code_is_good(tmp_path):
    columns = record(tmp_path, 20e-9, 50e-9)
    bits = synthetic.code_bits(np.where(columns["time"] >= 50e-9, np.where(columns["time"] < 60e-9, 57, 56), 0))
    columns.update(bits)
    assert wake.wake_time(columns, 0.9, synthetic.PERIOD, STEP) == pytest.approx(30e-9 + STEP, abs=50e-12)


def test_records_that_show_no_wake_fail(tmp_path):
    with pytest.raises(ValueError, match="settled"):
        wake.wake_time(record(tmp_path, 20e-9, 118e-9), 0.9, synthetic.PERIOD, STEP)
    with pytest.raises(ValueError, match="not once"):
        wake.wake_time(record(tmp_path, 20e-9, 50e-9, falls=2), 0.9, synthetic.PERIOD, STEP)
    with pytest.raises(ValueError, match="never"):
        wake.wake_time(record(tmp_path, 20e-9, 0.0), 0.9, synthetic.PERIOD, STEP)
