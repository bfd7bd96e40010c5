"""Waveform files written by ngspice's wrdata, and the converter's output code read from them."""
from pathlib import Path

import numpy as np

CODE_BITS = ("d0", "d1", "d2", "d3", "d4", "d5")


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a value is not finite")
    columns = {name.removeprefix("v(").removesuffix(")"): rows[:, index] for index, name in enumerate(names)}
    time = columns.get("time")
    if time is None or np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: no rising time column")
    return columns


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError(f"an instant lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)


def codes(columns, instants, threshold):
    """Offset-binary output code D5..D0 at each instant."""
    missing = [name for name in CODE_BITS if name not in columns]
    if missing:
        raise ValueError(f"no column for {', '.join(missing)}")
    total = np.zeros(len(np.atleast_1d(instants)), dtype=int)
    for weight, name in enumerate(CODE_BITS):
        total += (sample(columns["time"], columns[name], instants) > threshold).astype(int) << weight
    return total


def code_trace(columns, threshold):
    """The output code at every stored time point."""
    return codes(columns, columns["time"], threshold)


def rising_edges(time, values, threshold):
    """Times at which a signal crosses the threshold upwards, interpolated between points."""
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_edges(time, values, threshold):
    return rising_edges(time, -values, -threshold)


def sample_codes(columns, first, count, threshold, after=2.5e-9):
    """Codes of samples first .. first+count-1; sample n is read `after` seconds past rising edge n+2 of CLK."""
    edges = rising_edges(columns["time"], columns["clk"], threshold)
    if len(edges) < first + count + 2:
        raise ValueError(f"the record holds {len(edges)} clock edges, fewer than the {first + count + 2} needed")
    return codes(columns, edges[first + 2:first + count + 2] + after, threshold)


LATCHES = tuple(f"xdut.c{index:02d}" for index in range(16)) + tuple(f"xdut.k{index}" for index in range(4))
RAIL_SHARE = 0.1
# just before a counted sample's edge, after the coarse latches of the previous period have resolved
BEFORE_FIRST = 0.25e-9


def check_resolved(columns, instant, supply):
    """Raise unless every comparator output C00..C15, K0..K3 sits within 10% of a rail at the instant."""
    missing = [name for name in LATCHES if name not in columns]
    if missing:
        raise ValueError(f"no column for the comparator outputs {', '.join(missing)}")
    unresolved = [name for name in LATCHES
                  if RAIL_SHARE * supply < sample(columns["time"], columns[name], [instant])[0] < (1 - RAIL_SHARE) * supply]
    if unresolved:
        raise ValueError(f"comparator outputs {', '.join(unresolved)} are not at a rail at {instant:.4g} s")


def period(columns, threshold):
    """Clock period from the rising edges of CLK in the record."""
    edges = rising_edges(columns["time"], columns["clk"], threshold)
    if len(edges) < 3:
        raise ValueError("the record holds fewer than three clock edges")
    steps = np.diff(edges)
    if steps.max() - steps.min() > 0.01 * np.median(steps):
        raise ValueError("the clock edges in the record are not evenly spaced")
    return float(np.median(steps))
