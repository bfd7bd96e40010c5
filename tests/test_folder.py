import numpy as np
import pytest

import folder
import synthetic
import waves

GAIN = 0.93
OFFSET = 4e-3
VDSAT = 0.2


def record(tmp_path, shifts=None, dips=None, gain=GAIN, flat=None, name="folder.txt"):
    """Folding signals on a rising ramp whose crossings sit on their ideal places through a straight line.
    `shifts` moves the crossing of (signal, ideal place) by a given error in volts, referred to the ideal places,
    and `dips` takes a tail's Vds down to Vdsat plus a margin for one stretch of the ramp."""
    position = np.linspace(-0.46, 0.44, 2251)
    columns = {"time": np.linspace(0, 9e-6, position.size), "srcp": 0.4 + position / 2, "srcn": 0.4 - position / 2}
    referred = (position - OFFSET) / gain
    for signal in range(folder.SIGNALS):
        moved = referred.copy()
        for (shifted, place), error in (shifts or {}).items():
            if shifted == signal:
                near = np.abs(referred - place) < 0.05
                moved[near] -= error
        difference = 0.1 * np.sin(np.pi * (moved - (signal - 39) * folder.LSB) / folder.FOLD_PERIOD)
        if signal == flat:
            difference = np.full(position.size, 0.1)
        columns[f"fp{signal}"] = 1.5 + difference / 2
        columns[f"fn{signal}"] = 1.5 - difference / 2
    for tail in range(folder.TAILS):
        vds = np.full(position.size, VDSAT + 0.15)
        if dips and tail in dips:
            vds[1000:1025] = VDSAT + dips[tail]
        columns[f"vds{tail}"] = vds
    columns["vdsat"] = np.full(position.size, VDSAT)
    synthetic.write(tmp_path / name, columns)
    return waves.load(tmp_path / name)


def test_ideal_places():
    assert folder.ideal_place(8, 0.011) == pytest.approx(0.0125)
    assert folder.ideal_place(8, -0.19) == pytest.approx(-0.1875)
    assert folder.ideal_place(7, 0.398) == pytest.approx(0.4)
    assert folder.ideal_place(0, -0.09) == pytest.approx(-0.0875)


def test_crossings_on_their_places_through_a_line(tmp_path):
    figures = folder.figures(record(tmp_path))
    assert figures["crossings"] == 65
    assert figures["err_rms_mv"] < 0.01
    assert figures["err_max_mv"] < 0.02
    assert figures["threshold_gain"] == pytest.approx(GAIN, rel=1e-4)
    assert figures["threshold_offset_mv"] == pytest.approx(OFFSET * 1e3, abs=0.01)
    assert figures["tail_margin_mv"] == pytest.approx(150)
    assert figures["out_min_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["out_max_v"] == pytest.approx(1.55, abs=1e-3)


def test_every_signal_crosses_at_its_own_places(tmp_path):
    found = folder.crossings(record(tmp_path))
    for signal, place, crossing in found:
        assert crossing == pytest.approx(GAIN * place + OFFSET, abs=1e-5)
        assert round((place - (signal - 39) * folder.LSB) / folder.FOLD_PERIOD, 6).is_integer()
    assert sorted(round(place / folder.LSB) for _, place, _ in found) == list(range(-32, 33))


@pytest.mark.parametrize("error", [3e-3, -3e-3])
def test_one_crossing_error_of_either_sign_is_found(tmp_path, error):
    figures = folder.figures(record(tmp_path, shifts={(8, 0.0125): error}))
    # the line absorbs a small share of a single error
    assert figures["err_max_mv"] == pytest.approx(3.0, rel=0.05)
    assert figures["err_worst_signal"] == 8
    assert figures["err_worst_place_mv"] == pytest.approx(12.5)
    assert figures["err_rms_mv"] == pytest.approx(3.0 / np.sqrt(65), rel=0.05)


def test_a_gain_error_alone_is_removed(tmp_path):
    figures = folder.figures(record(tmp_path, gain=0.75))
    assert figures["crossings"] == 65
    assert figures["err_max_mv"] < 0.02
    assert figures["threshold_gain"] == pytest.approx(0.75, rel=1e-4)


@pytest.mark.parametrize("first, second", [(2e-3, -4e-3), (-4e-3, 2e-3)])
def test_largest_error_wins_in_either_order(tmp_path, first, second):
    figures = folder.figures(record(tmp_path, shifts={(3, -0.05): first, (12, 0.0625): second}))
    assert figures["err_max_mv"] == pytest.approx(4.0, rel=0.06)
    assert figures["err_worst_place_mv"] == pytest.approx(-50 if abs(first) > abs(second) else 62.5)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_least_tail_margin_wins_in_either_order(tmp_path, first, second):
    figures = folder.figures(record(tmp_path, dips={5: first, 30: second}))
    assert figures["tail_margin_mv"] == pytest.approx(30)
    assert figures["tail_worst"] == (5 if first < second else 30)


def test_a_tail_out_of_saturation_is_negative(tmp_path):
    assert folder.figures(record(tmp_path, dips={17: -0.04}))["tail_margin_mv"] == pytest.approx(-40)


def test_a_stuck_signal_loses_its_crossings(tmp_path):
    assert folder.figures(record(tmp_path, flat=4))["crossings"] == 61


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        waves.load(tmp_path / "folder.txt")


def test_a_garbled_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "folder.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="unreadable"):
        waves.load(path)


def test_a_missing_column_fails(tmp_path):
    columns = record(tmp_path)
    del columns["fn11"]
    with pytest.raises(ValueError, match="fn11"):
        folder.figures(columns)
    columns = record(tmp_path)
    del columns["vdsat"]
    with pytest.raises(ValueError, match="vdsat"):
        folder.figures(columns)


def test_a_falling_input_fails(tmp_path):
    columns = record(tmp_path)
    columns["srcp"] = columns["srcp"][::-1]
    with pytest.raises(ValueError, match="rise"):
        folder.figures(columns)


def test_no_crossing_fails(tmp_path):
    columns = record(tmp_path)
    for signal in range(folder.SIGNALS):
        columns[f"fp{signal}"] = columns[f"fn{signal}"] + 0.05
    with pytest.raises(ValueError, match="too few"):
        folder.figures(columns)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    folder.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["crossings"] == "65"
    assert float(printed["tail_margin_mv"]) == pytest.approx(150)
