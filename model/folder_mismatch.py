"""Folder crossing mismatch: offsets of forty copies of the pair 20 crossing cell on a slow input ramp, split into the
part of the steered tails and the part of the pair and its loads, with the spread of the tail currents and of single
ladder stripes (record of benches/model/folder_mismatch.sp)."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "post"))
import waves  # noqa: E402

RECORD = "folder_mismatch.txt"
CELLS = 40
STRIPES = 100
# tails sinking from FP, then from FN
STEERED = ("ip1_", "ip2_", "in1_", "in2_")
CELL_PATTERN = re.compile(r"(out|ia|ib|ip1_|ip2_|in1_|in2_)(\d+)$")
STRIPE_PATTERN = re.compile(r"is(\d+)$")


def column(columns, name):
    if name not in columns:
        raise ValueError(f"the record has no column {name}")
    return columns[name]


def indices(columns, pattern, group, expected, what):
    """Indices of the cells or stripes named in the record, which must be exactly 0 .. expected-1."""
    found = sorted({int(match.group(group)) for match in map(pattern.match, columns) if match})
    if found != list(range(expected)):
        raise ValueError(f"the record names {len(found)} {what} ({found[:3]}...), not {expected} numbered from 0")
    return found


def numbered(columns, prefix, index):
    """The column of one cell or stripe, whether its number is padded with zeros or not."""
    names = [name for name in columns
             if name.startswith(prefix) and name[len(prefix):].isdigit() and int(name[len(prefix):]) == index]
    if not names:
        raise ValueError(f"the record has no column {prefix}{index:02d} (or {prefix}{index})")
    if len(names) > 1:
        raise ValueError(f"the record has {len(names)} columns for {prefix}{index}: {', '.join(names)}")
    return columns[names[0]]


def cell_crossing(columns, index):
    """Gate voltage, gm, steered tail difference and tail currents of one cell at the zero of its output."""
    def cell(prefix):
        return numbered(columns, prefix, index)

    out = cell("out")
    gate = columns["vg"]
    negative = out < 0
    changes = np.nonzero(negative[:-1] != negative[1:])[0]
    if len(changes) != 1:
        raise ValueError(f"cell {index}: its output crosses zero {len(changes)} times on the ramp, not once")
    row = changes[0]
    if not negative[row]:
        raise ValueError(f"cell {index}: its output falls through zero on a rising ramp")
    share = out[row] / (out[row] - out[row + 1])

    def at_zero(values):
        return values[row] + share * (values[row + 1] - values[row])

    step = gate[row + 1] - gate[row]
    if not step > 0:
        raise ValueError(f"cell {index}: the pair gates do not rise across its zero")
    pair = cell("ia") - cell("ib")
    gm = (pair[row + 1] - pair[row]) / step
    if not gm > 0:
        raise ValueError(f"cell {index}: the pair's current difference does not rise with its gate voltage")
    steered = [at_zero(cell(prefix)) for prefix in STEERED]
    return {
        "offset": at_zero(gate),
        "gm": gm,
        "steered": (steered[0] + steered[1]) - (steered[2] + steered[3]),
        "own_tail": at_zero(cell("ia") + cell("ib")),
        "steered_tails": steered,
    }


def spread(values):
    """Sample standard deviation (one degree of freedom taken by the mean)."""
    return float(np.std(values, ddof=1))


def parameters(folder, cells=CELLS, stripes=STRIPES):
    columns = waves.load(Path(folder) / RECORD)
    source = column(columns, "vin")
    gate = column(columns, "vg")
    if np.any(np.diff(source) <= 0):
        raise ValueError("the input must rise at every row of the ramp")

    crossings = [cell_crossing(columns, index) for index in indices(columns, CELL_PATTERN, 2, cells, "cells")]
    stripe_currents = np.array([np.mean(numbered(columns, "is", index))
                                for index in indices(columns, STRIPE_PATTERN, 1, stripes, "stripes")])
    if np.any(stripe_currents <= 0):
        raise ValueError("a ladder stripe carries no current or the wrong way")

    offset = np.array([crossing["offset"] for crossing in crossings])
    gm = np.array([crossing["gm"] for crossing in crossings])
    # t is positive when the tails on FP sink more than those on FN: FP is pulled down, so the pair must
    # steer more into FN and the crossing moves to a positive gate voltage v(p20) - v(n19)
    steered_part = np.array([crossing["steered"] for crossing in crossings]) / gm
    pair_part = offset - steered_part

    # The steered tails drain straight into the loads at about 1.5 V, while a cell's own tail sits under its
    # pair at about 0.25 V, so they differ by several percent in the mean. Each group is taken over its own mean.
    own_tails = np.array([crossing["own_tail"] for crossing in crossings])
    steered_tails = np.concatenate([crossing["steered_tails"] for crossing in crossings])
    if np.any(own_tails <= 0) or np.any(steered_tails <= 0):
        raise ValueError("a tail carries no current or the wrong way")
    deviations = np.concatenate([own_tails / own_tails.mean() - 1, steered_tails / steered_tails.mean() - 1])

    tap_gain = float(np.polyfit(source, gate, 1)[0])
    return {
        "pair_sigma_v": spread(pair_part),
        "steered_sigma_v": spread(steered_part),
        "offset_sigma_v": spread(offset),
        "offset_mean_v": float(offset.mean()),
        "input_sigma_v": spread(offset) / tap_gain,
        "tail_sigma": spread(deviations),
        "tail_current_a": float(own_tails.mean()),
        "steered_current_a": float(steered_tails.mean()),
        "pair_gm_s": float(gm.mean()),
        "stripe_sigma": spread(stripe_currents) / float(stripe_currents.mean()),
        "stripe_current_a": float(stripe_currents.mean()),
        "tap_gain": tap_gain,
        "cells": len(crossings),
        "stripes": len(stripe_currents),
    }


FIGURES = (
    ("pair_sigma_mv", "pair_sigma_v", 1e3),
    ("steered_sigma_mv", "steered_sigma_v", 1e3),
    ("offset_sigma_mv", "offset_sigma_v", 1e3),
    ("offset_mean_mv", "offset_mean_v", 1e3),
    ("input_sigma_mv", "input_sigma_v", 1e3),
    ("tail_sigma_pct", "tail_sigma", 1e2),
    ("tail_current_ua", "tail_current_a", 1e6),
    ("steered_current_ua", "steered_current_a", 1e6),
    ("pair_gm_ms", "pair_gm_s", 1e3),
    ("stripe_sigma_pct", "stripe_sigma", 1e2),
    ("stripe_current_ua", "stripe_current_a", 1e6),
    ("tap_gain", "tap_gain", 1),
)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    values = parameters(folder)
    for name, key, scale in FIGURES:
        print(f"{name} = {values[key] * scale:.6g}")
    print(f"cells = {values['cells']}")
    print(f"stripes = {values['stripes']}")


if __name__ == "__main__":
    main()
