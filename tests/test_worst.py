import pytest

import worst

NAMES = ["wake_tha_ns", "wake_lad_ns", "wake_fold_ns"]


def log(tha="1.540000e+01", lad="1.820000e+01", fold="9.200000e+00"):
    return f"""Circuit: lodex_bias block bench
ladder_ma = 2.001000e+00
wake_tha_ns = {tha}
wake_lad_ns = {lad}
wake_fold_ns = {fold}
boost_ns = 7.100000e+00
"""


def test_known_answer():
    times = worst.figures(log(), NAMES)
    assert times == {"wake_tha_ns": 15.4, "wake_lad_ns": 18.2, "wake_fold_ns": 9.2}
    assert worst.worst(times) == pytest.approx(18.2)


def test_slowest_in_either_order():
    assert worst.worst(worst.figures(log(tha="1.97e+01", lad="1.82e+01"), NAMES)) == pytest.approx(19.7)
    assert worst.worst(worst.figures(log(tha="1.82e+01", lad="1.97e+01"), NAMES)) == pytest.approx(19.7)
    assert worst.worst(worst.figures(log(fold="3.0e+01"), NAMES)) == pytest.approx(30.0)


def test_lines_other_than_the_named_ones_are_ignored():
    assert worst.worst(worst.figures(log(), ["wake_fold_ns"])) == pytest.approx(9.2)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    worst.main(["wake_lines_ns", *NAMES])
    assert capsys.readouterr().out.strip() == "wake_lines_ns = 18.2"


def test_missing_line_fails():
    text = log().replace("wake_lad_ns = 1.820000e+01\n", "")
    with pytest.raises(ValueError, match="wake_lad_ns"):
        worst.figures(text, NAMES)


def test_garbled_values_fail():
    with pytest.raises(ValueError, match="unreadable"):
        worst.figures(log(lad="1.8.2"), NAMES)
    with pytest.raises(ValueError, match="not finite"):
        worst.figures(log(lad="nan"), NAMES)
    with pytest.raises(ValueError, match="negative"):
        worst.figures(log(lad="-1.6e+02"), NAMES, nonnegative=True)
    with pytest.raises(ValueError, match="wake_fold_ns"):
        worst.figures(log(fold="9.2 ns"), NAMES)


def test_a_line_printed_twice_fails():
    with pytest.raises(ValueError, match="more than once"):
        worst.figures(log() + "wake_tha_ns = 1.0e+01\n", NAMES)


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        worst.main(["wake_lines_ns", *NAMES])


@pytest.mark.parametrize("first, second", [("-1.86e+01", "6.3e+00"), ("6.3e+00", "-1.86e+01")])
def test_the_larger_magnitude_wins_in_either_order(first, second):
    text = f"err_pair39_mv = {first}\nerr_pair0_mv = {second}\n"
    values = worst.figures(text, ["err_pair39_mv", "err_pair0_mv"])
    assert worst.worst(values, magnitude=True) == pytest.approx(18.6)
    assert worst.worst(values) == pytest.approx(6.3)


def test_a_negative_value_is_kept_without_the_wake_check():
    assert worst.figures("a = -2\nb = 1\n", ["a", "b"]) == {"a": -2.0, "b": 1.0}
