import os

import pytest

import run_times


def run(folder, bench, corner, start, ends):
    place = folder / bench / corner
    place.mkdir(parents=True)
    command = place / "run.log.cmd"
    command.write_text("ngspice\n")
    os.utime(command, (start, start))
    for index, end in enumerate(ends):
        log = place / (f"segment{index}" if len(ends) > 1 else ".") / "run.log"
        log.parent.mkdir(exist_ok=True)
        log.write_text("done\n")
        os.utime(log, (end, end))


def test_minutes_by_bench_and_corner_add_up_segments_and_samples(tmp_path):
    run(tmp_path, "latency", "tt", 1000, [1600])
    run(tmp_path, "ramp", "ss_hot", 1000, [1300, 1360])
    run(tmp_path, "cmp_offset", "tt_sample_1", 1000, [1030])
    run(tmp_path, "cmp_offset", "tt_sample_2", 1000, [1060])
    table = run_times.run_minutes(tmp_path)
    assert table == {("latency", "tt"): pytest.approx(10), ("ramp", "ss_hot"): pytest.approx(11),
                     ("cmp_offset", "tt"): pytest.approx(1.5)}


def test_a_command_without_ngspice_counts_its_own_log(tmp_path):
    place = tmp_path / "encoder_tb" / "tt"
    place.mkdir(parents=True)
    for name, moment in (("command.log.cmd", 1000), ("command.log", 1120)):
        (place / name).write_text("x\n")
        os.utime(place / name, (moment, moment))
    assert run_times.run_minutes(tmp_path) == {("encoder_tb", "tt"): pytest.approx(2)}


def test_a_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        run_times.run_minutes(tmp_path / "absent")
    (tmp_path / "wake" / "tt").mkdir(parents=True)
    (tmp_path / "wake" / "tt" / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(ValueError, match="no run log"):
        run_times.run_minutes(tmp_path)
