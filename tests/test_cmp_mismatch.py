import sys
from pathlib import Path

import numpy as np
import pytest

import waves

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cmp_mismatch  # noqa: E402

VDD = 1.8
PERIOD = 5e-9
FIRST_EDGE = 1.2e-9
STEP = 0.5e-3
LEVELS = 24
START = -6e-3


def staircase(falling=False):
    """Trial input at each decision; the record steps it 1.5 ns after every edge."""
    levels = START + STEP * np.arange(LEVELS)
    return levels[::-1] if falling else levels


def record(tmp_path, flips, falling=False, inverted=False, supply=VDD, drop=None, garble=None, glitch=None):
    """A record with one copy for each entry of `flips`, the index of the decision at which that copy changes.

    On a rising staircase a copy is low before it and high from it on, on a falling one the other way round, and
    `inverted` swaps the two. An entry None never changes, and `glitch` = (copy, decision, volts) sets its Q there."""
    time = np.arange(0, FIRST_EDGE + LEVELS * PERIOD, 10e-12)
    started = time >= FIRST_EDGE
    count = np.floor((time - FIRST_EDGE) / PERIOD)
    phase = time - FIRST_EDGE - count * PERIOD
    index = np.clip(count.astype(int), 0, LEVELS - 1)
    held = np.where(started & (phase >= 1.5e-9), np.minimum(index + 1, LEVELS - 1), index)
    columns = {
        "time": time,
        "v(ckg)": np.where(started & (phase < PERIOD / 2), supply, 0.0),
        "trial": staircase(falling)[held],
        "v(vdda)": np.full(time.size, supply),
    }
    # Q shows decision k from 0.5 ns after edge k until 0.5 ns after the next edge
    shown = np.where(phase >= 0.5e-9, index, index - 1)
    for copy, flip in enumerate(flips):
        high = shown >= (LEVELS if flip is None else flip)
        if falling != inverted:
            high = ~high
        latch = np.where(high & started & (shown >= 0), supply, 0.0)
        if glitch and glitch[0] == copy:
            latch[(index == glitch[1]) & (phase > 1e-9)] = glitch[2]
        columns[f"v(q{copy:02d})"] = latch
    if drop:
        del columns[drop]
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.9g}" for name in names) for row in range(time.size)]
    if garble:
        lines[garble] = lines[garble].replace(" ", " x", 1)
    (tmp_path / "cmp_mismatch.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_offsets_midway_between_the_last_low_and_first_high(tmp_path):
    found = cmp_mismatch.parameters(record(tmp_path, [10, 14]))
    levels = staircase()
    assert found["copies"] == 2
    assert found["cmp_offsets_v"][0] == pytest.approx((levels[9] + levels[10]) / 2, abs=1e-9)
    assert found["cmp_offsets_v"][1] == pytest.approx((levels[13] + levels[14]) / 2, abs=1e-9)
    assert found["cmp_offsets_v"][0] == pytest.approx(-1.25e-3, abs=1e-9)
    assert found["cmp_offsets_v"][1] == pytest.approx(0.75e-3, abs=1e-9)
    assert found["cmp_mean_v"] == pytest.approx(-0.25e-3, abs=1e-9)
    assert found["cmp_sigma_v"] == pytest.approx(2e-3 / np.sqrt(2), rel=1e-6)
    assert found["cmp_step_v"] == pytest.approx(STEP, rel=1e-6)


def test_copies_in_either_order(tmp_path):
    ahead = cmp_mismatch.parameters(record(tmp_path, [3, 20, 12]))
    behind = cmp_mismatch.parameters(record(tmp_path, [20, 3, 12]))
    assert ahead["cmp_offsets_v"] == pytest.approx(behind["cmp_offsets_v"][1::-1] + behind["cmp_offsets_v"][2:])
    assert ahead["cmp_sigma_v"] == pytest.approx(behind["cmp_sigma_v"])
    assert ahead["cmp_mean_v"] == pytest.approx(behind["cmp_mean_v"])
    assert ahead["cmp_offsets_v"][0] < ahead["cmp_offsets_v"][2] < ahead["cmp_offsets_v"][1]


def test_falling_staircase(tmp_path):
    """A copy that goes high at decision 10 of a falling staircase reads the same offset with its sign."""
    levels = staircase(falling=True)
    found = cmp_mismatch.parameters(record(tmp_path, [10, 4], falling=True))
    assert found["cmp_offsets_v"][0] == pytest.approx((levels[9] + levels[10]) / 2, abs=1e-9)
    assert found["cmp_offsets_v"][0] == pytest.approx(0.75e-3, abs=1e-9)


def test_sigma_follows_the_spread(tmp_path):
    narrow = cmp_mismatch.parameters(record(tmp_path, [11, 13, 11, 13]))["cmp_sigma_v"]
    wide = cmp_mismatch.parameters(record(tmp_path, [10, 14, 10, 14]))["cmp_sigma_v"]
    assert wide == pytest.approx(2 * narrow, rel=1e-6)


def test_copy_that_never_flips(tmp_path):
    with pytest.raises(ValueError, match="q01 never flips"):
        cmp_mismatch.parameters(record(tmp_path, [10, None]))


def test_copy_that_flips_twice(tmp_path):
    with pytest.raises(ValueError, match="q00 flips 2 times"):
        cmp_mismatch.parameters(record(tmp_path, [10, 12], glitch=(0, 23, 0.0)))


def test_copy_that_falls_on_a_rising_staircase(tmp_path):
    with pytest.raises(ValueError, match="q00 falls as the trial input rises"):
        cmp_mismatch.parameters(record(tmp_path, [10, 12], inverted=True))


def test_latch_not_at_a_rail(tmp_path):
    with pytest.raises(ValueError, match="q01 reads 0.9 V"):
        cmp_mismatch.parameters(record(tmp_path, [10, 12], glitch=(1, 5, 0.9)))


def test_latch_near_a_rail_passes(tmp_path):
    found = cmp_mismatch.parameters(record(tmp_path, [10, 12], glitch=(1, 5, 0.1)))
    assert found["copies"] == 2


def test_missing_record(tmp_path):
    with pytest.raises(ValueError, match="no such waveform file"):
        cmp_mismatch.parameters(tmp_path)


@pytest.mark.parametrize("name", ["v(ckg)", "trial", "v(vdda)", "v(q00)"])
def test_missing_column(tmp_path, name):
    with pytest.raises(ValueError):
        cmp_mismatch.parameters(record(tmp_path, [10, 12], drop=name))


def test_gap_in_the_copies(tmp_path):
    with pytest.raises(ValueError, match="not numbered"):
        cmp_mismatch.parameters(record(tmp_path, [10, 12, 14], drop="v(q01)"))


def test_garbled_row(tmp_path):
    with pytest.raises(ValueError, match="unreadable row"):
        cmp_mismatch.parameters(record(tmp_path, [10, 12], garble=40))


def test_short_row(tmp_path):
    path = record(tmp_path, [10, 12])
    lines = (path / "cmp_mismatch.txt").read_text().splitlines()
    lines[30] = lines[30].rsplit(" ", 1)[0]
    (path / "cmp_mismatch.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unreadable row|do not match"):
        cmp_mismatch.parameters(path)


def test_trial_that_does_not_step(tmp_path):
    path = record(tmp_path, [10, 12])
    columns = waves.load(path / "cmp_mismatch.txt")
    columns["trial"] = np.zeros(columns["time"].size)
    with pytest.raises(ValueError, match="staircase"):
        cmp_mismatch.offsets(columns)


def test_one_copy_gives_no_sigma(tmp_path):
    with pytest.raises(ValueError, match="no sigma"):
        cmp_mismatch.parameters(record(tmp_path, [10]))
