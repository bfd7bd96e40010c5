"""Code edges of the converter from the zero crossings of the sixteen folding signals on a slow ramp."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import waves  # noqa: E402

SIGNALS = 16
EDGES = 65
CODES = EDGES - 1
LSB = 0.0125


def signal_of(edge):
    """Folding signal whose crossing makes code edge `edge`: C(i) reads F((i+8) mod 16) and switches at edges i+1+16n."""
    return (edge + 7) % SIGNALS


def rises_at(edge):
    """True where F(signal_of(edge)) must rise at this edge as the input rises.

    C00..C15 rise over edges 1..16 of each 32-edge period and fall over the next 16, and C08..C15 read
    F00..F07 crossed.
    """
    comparator_rises = (edge - 1) % 32 < 16
    crossed = signal_of(edge) < 8
    return comparator_rises != crossed


def crossings(x, values):
    """Positions of the zero crossings of `values` against the rising ramp `x`, and their signs (+1 rising)."""
    above = values > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    share = -values[index] / (values[index + 1] - values[index])
    positions = x[index] + share * (x[index + 1] - x[index])
    return positions, np.where(above[index + 1], 1, -1)


def edge_positions(x, signals, lsb=LSB):
    """Input level of each code edge 0..64, NaN where the edge is missing or garbled.

    Each crossing of F(m) goes to the nearest edge that F(m) serves, from the nominal thresholds
    (edge - 32) * lsb, which tolerates up to 8 LSB of gain or offset error. An edge needs an odd number of
    crossings whose first has the expected direction; a signal that crosses three times there counts once,
    at its middle crossing, because the code either side still appears.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("the ramp does not rise monotonically")
    if len(signals) != SIGNALS:
        raise ValueError(f"{len(signals)} folding signals, expected {SIGNALS}")
    found = {edge: [] for edge in range(EDGES)}
    for signal, values in enumerate(signals):
        values = np.asarray(values, dtype=float)
        if values.shape != x.shape:
            raise ValueError(f"F{signal:02d} does not match the ramp in length")
        first = (signal - 7) % SIGNALS
        for position, sign in zip(*crossings(x, values)):
            level = position / lsb + 32
            edge = first + SIGNALS * int(np.round((level - first) / SIGNALS))
            if 0 <= edge < EDGES:
                found[edge].append((position, sign))
    positions = np.full(EDGES, np.nan)
    for edge, hits in found.items():
        hits.sort()
        expected = 1 if rises_at(edge) else -1
        if len(hits) % 2 == 1 and hits[0][1] == expected:
            positions[edge] = hits[len(hits) // 2][0]
    return positions


def lost_codes(positions):
    """Codes lost: 64 less the codes that lie between neighbouring present edges with a positive width."""
    present = np.nonzero(np.isfinite(positions))[0]
    widths = np.diff(positions[present])
    return CODES - int(np.count_nonzero(widths > 0))


def narrowest_code(positions):
    """Narrowest width between neighbouring present edges, in units of their mean spacing."""
    present = np.nonzero(np.isfinite(positions))[0]
    if present.size < 2:
        raise ValueError("fewer than two code edges were found")
    widths = np.diff(positions[present]) / np.diff(present)
    mean = (positions[present[-1]] - positions[present[0]]) / (present[-1] - present[0])
    return float(widths.min() / mean)


def read(path):
    columns = waves.load(path)
    names = ["vin"] + [f"f{signal:02d}" for signal in range(SIGNALS)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
    return columns["vin"], [columns[name] for name in names[1:]]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="folding.txt")
    parser.add_argument("--lsb", type=float, default=LSB)
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    x, signals = read(folder / options.record)
    positions = edge_positions(x, signals, options.lsb)
    print(f"missing_codes = {lost_codes(positions)}")
    print(f"edges_found = {int(np.count_nonzero(np.isfinite(positions)))}")
    print(f"narrowest_code_lsb = {narrowest_code(positions):.4f}")


if __name__ == "__main__":
    main()
