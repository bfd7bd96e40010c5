"""Noise referred to the converter input at a fine comparator decision, read from the record that
benches/model/noise.sp writes. The record holds one row a part: the rms noise on the part's own node,
the small-signal gain from the converter input to that node, and their ratio."""
import math
from pathlib import Path

RECORD = "noise.txt"
COLUMNS = ("part", "node_v", "gain", "input_v")
PARTS = {1: "front", 2: "folder", 3: "preamp"}
# the deck writes ten significant digits
AGREEMENT = 1e-6


def read_rows(path):
    """Rows of the record by part number, each a dict of its columns."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such noise record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty noise record")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")

    rows = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}: line {number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} holds a value that is not finite")
        row = dict(zip(names, values))
        part = row["part"]
        if part not in PARTS:
            raise ValueError(f"{path}: line {number} names part {part:g}, not one of {sorted(PARTS)}")
        if part in rows:
            raise ValueError(f"{path}: part {part:g} appears twice")
        rows[int(part)] = row

    absent = [PARTS[part] for part in PARTS if part not in rows]
    if absent:
        raise ValueError(f"{path}: no row for the {', '.join(absent)} part")
    return rows


def check_row(path, name, row):
    if row["node_v"] <= 0:
        raise ValueError(f"{path}: the {name} part has no positive noise on its node ({row['node_v']:g} V)")
    if row["gain"] == 0:
        raise ValueError(f"{path}: the {name} part has zero gain from the converter input")
    referred = row["node_v"] / abs(row["gain"])
    if abs(row["input_v"] - referred) > AGREEMENT * referred:
        raise ValueError(f"{path}: the {name} part is {row['input_v']:g} V at the input, but its node noise "
                         f"and gain give {referred:g} V")


def parameters(folder):
    """Input-referred rms noise in volts, in all and by part, with each part's node noise and gain."""
    path = Path(folder) / RECORD
    rows = read_rows(path)
    result = {}
    for part, name in PARTS.items():
        row = rows[part]
        check_row(path, name, row)
        result[f"{name}_v"] = row["input_v"]
        result[f"{name}_node_v"] = row["node_v"]
        result[f"{name}_gain"] = row["gain"]
    result["input_noise_v"] = math.sqrt(sum(result[f"{name}_v"] ** 2 for name in PARTS.values()))
    return result
