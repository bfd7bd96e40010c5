"""Folder testbench: zero crossings of the sixteen folding signals on a slow input ramp against their ideal places,
after a straight-line fit of gain and offset, and the least folder tail margin over the ramp."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import waves  # noqa: E402

SIGNALS = 16
TAILS = 40
LSB = 12.5e-3
FOLD_PERIOD = 16 * LSB
# the crossings at the edges of full scale mark over-range, so they are counted
IN_RANGE = 32 * LSB + 1e-3


def ideal_place(signal, position):
    """The ideal crossing of folding signal F<signal> nearest to an input position, in volts."""
    base = (signal - 39) * LSB
    return base + FOLD_PERIOD * np.floor((position - base) / FOLD_PERIOD + 0.5)


def zero_crossings(position, values):
    """Input positions at which values change sign, interpolated linearly between points."""
    negative = values < 0
    index = np.nonzero(negative[:-1] != negative[1:])[0]
    share = values[index] / (values[index] - values[index + 1])
    return position[index] + share * (position[index + 1] - position[index])


def column(columns, name):
    if name not in columns:
        raise ValueError(f"the record has no column {name}")
    return columns[name]


def crossings(columns):
    """(signal, ideal place, position) of every crossing inside full scale. The places are first taken from the raw
    positions, which is safe near mid-scale only, and then again through a line fitted to the mid-scale crossings, so
    that a gain error of the front end cannot move a crossing at the ends onto its neighbour's place."""
    position = column(columns, "srcp") - column(columns, "srcn")
    if np.any(np.diff(position) < 0):
        raise ValueError("the input does not rise monotonically")
    raw = []
    for signal in range(SIGNALS):
        difference = column(columns, f"fp{signal}") - column(columns, f"fn{signal}")
        raw.extend((signal, float(crossing)) for crossing in zero_crossings(position, difference))
    middle = [(signal, ideal_place(signal, crossing), crossing) for signal, crossing in raw
              if abs(ideal_place(signal, crossing)) < IN_RANGE / 2]
    if len(middle) < 3:
        raise ValueError(f"only {len(middle)} crossings near mid-scale, too few for a straight-line fit")
    gain, offset, _ = crossing_errors(middle)
    found = [(signal, float(ideal_place(signal, (crossing - offset) / gain)), crossing) for signal, crossing in raw]
    return [crossing for crossing in found if abs(crossing[1]) < IN_RANGE]


def crossing_errors(found):
    """Gain, offset and each crossing's error in volts, referred to the ideal places after a least-squares line."""
    places = np.array([place for _, place, _ in found])
    positions = np.array([crossing for _, _, crossing in found])
    gain, offset = np.polyfit(places, positions, 1)
    return gain, offset, (positions - offset) / gain - places


def tail_margin(columns):
    """Least Vds - Vdsat over all folder tails and the whole ramp, in volts, and the tail where it occurs."""
    vdsat = column(columns, "vdsat")
    margins = np.array([np.min(column(columns, f"vds{tail}") - vdsat) for tail in range(TAILS)])
    worst = int(np.argmin(margins))
    return float(margins[worst]), worst


def figures(columns):
    found = crossings(columns)
    gain, offset, errors = crossing_errors(found)
    worst = int(np.argmax(np.abs(errors)))
    margin, tail = tail_margin(columns)
    outputs = [column(columns, f"{side}{signal}") for signal in range(SIGNALS) for side in ("fp", "fn")]
    return {
        "crossings": len(found),
        "err_rms_mv": float(np.sqrt(np.mean(errors ** 2)) * 1e3),
        "err_max_mv": float(abs(errors[worst]) * 1e3),
        "err_worst_signal": found[worst][0],
        "err_worst_place_mv": found[worst][1] * 1e3,
        "threshold_gain": float(gain),
        "threshold_offset_mv": float(offset * 1e3),
        "tail_margin_mv": margin * 1e3,
        "tail_worst": tail,
        "out_min_v": float(min(np.min(values) for values in outputs)),
        "out_max_v": float(max(np.max(values) for values in outputs)),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="folder.txt")
    options = parser.parse_args(arguments)
    columns = waves.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / options.record)
    for name, value in figures(columns).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
