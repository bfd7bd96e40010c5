import numpy as np
import pytest

import folding
import synthetic

LSB = folding.LSB
RAMP = np.linspace(-0.45, 0.45, 2001)


def ideal_zeros():
    """Crossing levels of each folding signal, in LSB from mid-scale, out-of-range crossings included."""
    zeros = {signal: [] for signal in range(folding.SIGNALS)}
    for edge in range(-8, 73):
        zeros[folding.signal_of(edge)].append(float(edge - 32))
    return zeros


def signals_from(zeros):
    """Triangle-shaped folding signals with their zeros where given and the sign of an ideal array."""
    level = RAMP / LSB
    signals = []
    for signal in range(folding.SIGNALS):
        points = np.sort(np.array(zeros[signal]))
        below = np.searchsorted(points, level, side="right")
        distance = np.min(np.abs(level[:, None] - points[None, :]), axis=1)
        first_edge = int(points[0]) + 32
        first_sign = 1 if folding.rises_at(first_edge % 32 + 32) else -1
        sign = np.where(below % 2 == 1, first_sign, -first_sign)
        signals.append(0.1 * sign * np.minimum(distance, 4.0))
    return signals


def lost(zeros):
    return folding.lost_codes(folding.edge_positions(RAMP, signals_from(zeros)))


def move(zeros, edge, to):
    signal = folding.signal_of(edge)
    zeros[signal] = [to if level == edge - 32 else level for level in zeros[signal]]
    return zeros


def test_ideal_array_shows_every_code():
    positions = folding.edge_positions(RAMP, signals_from(ideal_zeros()))
    assert np.all(np.isfinite(positions))
    assert positions == pytest.approx((np.arange(65) - 32) * LSB, abs=1e-6)
    assert folding.lost_codes(positions) == 0
    assert folding.narrowest_code(positions) == pytest.approx(1.0, abs=1e-3)


def test_comparator_order_and_polarity():
    assert [folding.signal_of(edge) for edge in (0, 1, 16, 17, 64)] == [7, 8, 7, 8, 7]
    assert folding.rises_at(0) and not folding.rises_at(16) and folding.rises_at(32)
    assert folding.rises_at(1) and not folding.rises_at(17)
    assert not folding.rises_at(9) and folding.rises_at(25)


def test_lobe_that_never_crosses_loses_two_codes():
    zeros = ideal_zeros()
    zeros[folding.signal_of(40)].remove(8.0)
    zeros[folding.signal_of(56)].remove(24.0)
    assert lost(zeros) == 2


def test_end_edge_missing_is_counted():
    zeros = ideal_zeros()
    zeros[folding.signal_of(64)].remove(32.0)
    assert lost(zeros) == 1


def test_merged_crossings_lose_one_code():
    assert lost(move(ideal_zeros(), 21, 20 - 32)) == 1


@pytest.mark.parametrize("edge, to", [(21, 22.4 - 32), (22, 20.6 - 32)])
def test_out_of_order_pair_is_caught_either_way(edge, to):
    assert lost(move(ideal_zeros(), edge, to)) == 1


def test_early_edge_loses_the_code_it_skips():
    assert lost(move(ideal_zeros(), 30, 26.5 - 32)) == 1
    assert lost(move(move(ideal_zeros(), 30, 26.5 - 32), 20, 24.5 - 32)) == 2


def test_narrowest_code_is_found_in_either_order():
    first = move(move(ideal_zeros(), 10, 10.3 - 32), 50, 50.6 - 32)
    second = move(move(ideal_zeros(), 10, 10.6 - 32), 50, 50.3 - 32)
    for zeros in (first, second):
        positions = folding.edge_positions(RAMP, signals_from(zeros))
        assert folding.narrowest_code(positions) == pytest.approx(0.4, abs=0.01)


def test_wrong_polarity_counts_as_missing():
    signals = signals_from(ideal_zeros())
    signals[folding.signal_of(40)] = -signals[folding.signal_of(40)]
    assert folding.lost_codes(folding.edge_positions(RAMP, signals)) >= 4


def test_dither_at_an_edge_counts_once():
    zeros = ideal_zeros()
    zeros[folding.signal_of(33)] += [1.1, 1.2]
    assert lost(zeros) == 0


def test_record_is_read_and_judged(tmp_path, capsys):
    signals = signals_from(ideal_zeros())
    columns = {"time": np.arange(RAMP.size) * 1e-9, "vin": RAMP}
    columns.update({f"f{signal:02d}": values for signal, values in enumerate(signals)})
    synthetic.write(tmp_path / "folding.txt", columns)
    folding.main(["--record", str(tmp_path / "folding.txt")])
    printed = capsys.readouterr().out
    assert "missing_codes = 0" in printed
    assert "edges_found = 65" in printed


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        folding.main(["--record", str(tmp_path / "absent.txt")])
    columns = {"time": np.arange(RAMP.size) * 1e-9, "vin": RAMP, "f00": RAMP}
    synthetic.write(tmp_path / "short.txt", columns)
    with pytest.raises(ValueError, match="no column for f01"):
        folding.main(["--record", str(tmp_path / "short.txt")])
    (tmp_path / "garbled.txt").write_text("time v(vin)\n0 -0.45\n1e-9 x\n2e-9 0.45\n")
    with pytest.raises(ValueError, match="unreadable"):
        folding.main(["--record", str(tmp_path / "garbled.txt")])


def test_falling_ramp_fails():
    with pytest.raises(ValueError, match="monotonically"):
        folding.edge_positions(RAMP[::-1], signals_from(ideal_zeros()))
