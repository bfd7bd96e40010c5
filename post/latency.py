"""Latency bench: the code of the sample taken at rising edge n must be valid from 1.5 ns after edge n+2 until just before edge n+3."""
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


def ideal(level):
    """Settled code and OVR of a differential input level in volts."""
    code = int(np.floor((level + FULL_SCALE / 2) / (FULL_SCALE / LEVELS)))
    if code < 0:
        return 0, 1
    if code >= LEVELS:
        return LEVELS - 1, 1
    return code, 0


def misses(columns, first, count, threshold):
    """Samples first .. first+count-1 whose code or OVR is wrong at either reading."""
    time = columns["time"]
    edges = waves.rising_edges(time, columns["clk"], threshold)
    if len(edges) < first + count + 3:
        raise ValueError(f"the record holds {len(edges)} clock edges, fewer than the {first + count + 3} needed")
    samples = np.arange(first, first + count)
    levels = waves.sample(time, columns["srcp"] - columns["srcn"], edges[samples])
    expected = [ideal(level) for level in levels]
    wrong = np.zeros(count, dtype=bool)
    for reading in (edges[samples + 2] + VALID_AFTER_EDGE, edges[samples + 3] - READ_BEFORE_EDGE):
        codes = waves.codes(columns, reading, threshold)
        overrange = waves.sample(time, columns["ovr"], reading) > threshold
        wrong |= [(code, int(flag)) != want for code, flag, want in zip(codes, overrange, expected)]
    return int(wrong.sum())


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--record", default="codes.txt")
    options = parser.parse_args(arguments)
    columns = waves.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / options.record)
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    print(f"misses = {misses(columns, options.first, options.count, threshold)}")


if __name__ == "__main__":
    main()
