"""Latency bench: the code of the sample taken at rising edge n must be valid from 1.5 ns after edge n+2 until just
before edge n+3. Each level is held for two samples, so the second sample gives the code that the level settles to."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import waves  # noqa: E402

FULL_SCALE = 0.8
LEVELS = 64
VALID_AFTER_EDGE = 1.5e-9
READ_BEFORE_EDGE = 50e-12
SAME_LEVEL = 1e-6


def ideal(level):
    """Settled code and OVR of a differential input level in volts."""
    code = int(np.floor((level + FULL_SCALE / 2) / (FULL_SCALE / LEVELS)))
    if code < 0:
        return 0, 1
    if code >= LEVELS:
        return LEVELS - 1, 1
    return code, 0


def outputs(columns, edges, samples, threshold):
    """(code, OVR) of each sample at both of its readings, as two lists."""
    time = columns["time"]
    both = []
    for reading in (edges[samples + 2] + VALID_AFTER_EDGE, edges[samples + 3] - READ_BEFORE_EDGE):
        codes = waves.codes(columns, reading, threshold)
        overrange = waves.sample(time, columns["ovr"], reading) > threshold
        both.append([(int(code), int(flag)) for code, flag in zip(codes, overrange)])
    return both


def figures(columns, first, count, threshold):
    """Late samples (the first of a level, against the second) and static misses (the second, against the ideal code)
    of the `count` levels that start at sample first."""
    time = columns["time"]
    edges = waves.rising_edges(time, columns["clk"], threshold)
    needed = first + 2 * count + 3
    if len(edges) < needed:
        raise ValueError(f"the record holds {len(edges)} clock edges, fewer than the {needed} needed")
    stepped = first + 2 * np.arange(count)
    settled = stepped + 1
    difference = columns["srcp"] - columns["srcn"]
    levels = waves.sample(time, difference, edges[stepped])
    if np.any(np.abs(waves.sample(time, difference, edges[settled]) - levels) > SAME_LEVEL):
        raise ValueError("the record does not hold each level for two samples")
    late = outputs(columns, edges, stepped, threshold)
    steady = outputs(columns, edges, settled, threshold)
    reference = steady[0]
    late_wrong = [any(reading[index] != reference[index] for reading in late) for index in range(count)]
    unsteady = [steady[1][index] != reference[index] for index in range(count)]
    static_wrong = [reference[index] != ideal(level) for index, level in enumerate(levels)]
    return {"misses": int(np.sum(np.logical_or(late_wrong, unsteady))), "static_misses": int(np.sum(static_wrong))}


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--record", default="codes.txt")
    options = parser.parse_args(arguments)
    columns = waves.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / options.record)
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    edges = waves.rising_edges(columns["time"], columns["clk"], threshold)
    waves.check_resolved(columns, edges[options.first] - waves.BEFORE_FIRST, 2 * threshold)
    for name, value in figures(columns, options.first, options.count, threshold).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
