"""Static code edges of the converter and the slope of the folding signal at each, from the slow ramp of the
folder array testbench."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "post"))
import folding  # noqa: E402


def slopes(x, signals, positions):
    """dF/dx of the folding signal that makes each edge, at the edge, from the two ramp points around it."""
    result = np.full(len(positions), np.nan)
    for edge, position in enumerate(positions):
        if not np.isfinite(position):
            continue
        values = np.asarray(signals[folding.signal_of(edge)], dtype=float)
        index = int(np.clip(np.searchsorted(x, position), 1, len(x) - 1))
        result[edge] = (values[index] - values[index - 1]) / (x[index] - x[index - 1])
    return result


def edges(folder, record="folding.txt"):
    """(edges, slopes) of code edges 0 to 64; every edge must be found."""
    x, signals = folding.read(Path(folder) / record)
    positions = folding.edge_positions(x, signals)
    missing = np.nonzero(~np.isfinite(positions))[0]
    if missing.size:
        raise ValueError(f"the folder array gives no crossing for edges {', '.join(map(str, missing))}")
    return positions, slopes(np.asarray(x, dtype=float), signals, positions)
