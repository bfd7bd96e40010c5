import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

# node noise and gain of each part: front 100 uV, folder 500 uV and preamp 200 uV at the input
PARTS = {1: (100e-6, 1.0), 2: (600e-6, 1.2), 3: (1.2e-3, 6.0)}
TOTAL = math.sqrt(100e-6 ** 2 + 500e-6 ** 2 + 200e-6 ** 2)


def write(tmp_path, parts=PARTS, order=(1, 2, 3), columns=noise.COLUMNS, referred=None, extra=""):
    """A record laid out as wrdata writes it, one row a part in the given order."""
    lines = ["".join(f" {name:<17}" for name in columns)]
    for part in order:
        node, gain = parts[part]
        given = (referred or {}).get(part)
        values = {"part": part, "node_v": node, "gain": gain, "input_v": node / abs(gain) if given is None else given}
        lines.append("".join(f" {values[name]:.10e} " for name in columns))
    (tmp_path / noise.RECORD).write_text("\n".join(lines) + "\n" + extra)
    return tmp_path


def test_parts_and_total(tmp_path):
    result = noise.parameters(write(tmp_path))
    assert result["front_v"] == pytest.approx(100e-6, rel=1e-9)
    assert result["folder_v"] == pytest.approx(500e-6, rel=1e-9)
    assert result["preamp_v"] == pytest.approx(200e-6, rel=1e-9)
    assert result["input_noise_v"] == pytest.approx(TOTAL, rel=1e-9)
    assert result["folder_node_v"] == pytest.approx(600e-6, rel=1e-9)
    assert result["preamp_gain"] == pytest.approx(6.0, rel=1e-9)


def test_rows_in_either_order(tmp_path):
    (tmp_path / "forward").mkdir()
    (tmp_path / "backward").mkdir()
    forward = noise.parameters(write(tmp_path / "forward"))
    backward = noise.parameters(write(tmp_path / "backward", order=(3, 2, 1)))
    assert forward == pytest.approx(backward, rel=1e-12)
    assert backward["front_v"] == pytest.approx(100e-6, rel=1e-9)
    assert backward["preamp_v"] == pytest.approx(200e-6, rel=1e-9)


def test_negative_gain_refers_by_magnitude(tmp_path):
    parts = {**PARTS, 3: (1.2e-3, -6.0)}
    result = noise.parameters(write(tmp_path, parts=parts))
    assert result["preamp_v"] == pytest.approx(200e-6, rel=1e-9)
    assert result["preamp_gain"] == pytest.approx(-6.0, rel=1e-9)
    assert result["input_noise_v"] == pytest.approx(TOTAL, rel=1e-9)


def test_input_noise_that_disagrees_with_node_and_gain(tmp_path):
    with pytest.raises(ValueError, match="folder"):
        noise.parameters(write(tmp_path, referred={2: 1000e-6}))


def test_negative_input_noise(tmp_path):
    with pytest.raises(ValueError, match="front"):
        noise.parameters(write(tmp_path, referred={1: -100e-6}))


def test_zero_gain(tmp_path):
    parts = {**PARTS, 1: (100e-6, 0.0)}
    with pytest.raises(ValueError, match="zero gain"):
        noise.parameters(write(tmp_path, parts=parts, referred={1: 100e-6}))


def test_zero_node_noise(tmp_path):
    parts = {**PARTS, 2: (0.0, 1.2)}
    with pytest.raises(ValueError, match="folder"):
        noise.parameters(write(tmp_path, parts=parts))


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such noise record"):
        noise.parameters(tmp_path)


def test_empty_file(tmp_path):
    (tmp_path / noise.RECORD).write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        noise.parameters(tmp_path)


def test_missing_column(tmp_path):
    with pytest.raises(ValueError, match="no column input_v"):
        noise.parameters(write(tmp_path, columns=("part", "node_v", "gain")))


def test_garbled_row(tmp_path):
    with pytest.raises(ValueError, match="line 5"):
        noise.parameters(write(tmp_path, extra=" 4.0e+00 1.0e-04 garbled 1.0e-04\n"))


def test_short_row(tmp_path):
    with pytest.raises(ValueError, match="line 5"):
        noise.parameters(write(tmp_path, extra=" 1.0e-04 1.0e+00\n"))


def test_value_not_finite(tmp_path):
    with pytest.raises(ValueError, match="not finite"):
        noise.parameters(write(tmp_path, extra=" 3.0e+00 nan 6.0e+00 nan\n"))


def test_missing_part(tmp_path):
    with pytest.raises(ValueError, match="preamp"):
        noise.parameters(write(tmp_path, order=(1, 2)))


def test_part_twice(tmp_path):
    with pytest.raises(ValueError, match="twice"):
        noise.parameters(write(tmp_path, order=(1, 2, 2, 3)))


def test_unknown_part(tmp_path):
    with pytest.raises(ValueError, match="part 4"):
        noise.parameters(write(tmp_path, extra=" 4.0e+00 1.0e-04 1.0e+00 1.0e-04\n"))
