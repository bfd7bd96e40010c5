"""Offsets of the sixteen comparator copies of benches/model/cmp_mismatch.sp, read from its staircase record.

Each offset is referred to the sfth input (the folder output difference), so it holds the mismatch of the sfth pair
as well as that of the comparator."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "post"))
import waves  # noqa: E402

RECORD = "cmp_mismatch.txt"
RAIL_SHARE = 0.1
# the set-reset latch holds the decision through the reset phase, so Q is read there, as cmp_offset does
READ_SHARE = 0.6
COPY = re.compile(r"^q(\d\d)$")


def column(columns, name):
    if name not in columns:
        raise ValueError(f"the record has no column {name}")
    return columns[name]


def copy_names(columns):
    numbers = sorted(int(match.group(1)) for match in map(COPY.match, columns) if match)
    if not numbers:
        raise ValueError("the record has no comparator output q00")
    if numbers != list(range(len(numbers))):
        raise ValueError(f"the comparator outputs are not numbered q00 to q{len(numbers) - 1:02d}")
    return [f"q{number:02d}" for number in numbers]


def decisions(columns):
    """Decision edges of CKG, the trial input at each edge and the supply.

    Only edges whose Q can be read inside the record are kept."""
    time = columns["time"]
    supply = float(np.median(column(columns, "vdda")))
    if supply <= 0:
        raise ValueError(f"the supply reads {supply} V")
    edges = waves.rising_edges(time, column(columns, "ckg"), supply / 2)
    if len(edges) < 3:
        raise ValueError(f"the record holds {len(edges)} rising CKG edges, fewer than three")
    steps = np.diff(edges)
    if steps.max() - steps.min() > 0.01 * np.median(steps):
        raise ValueError("the CKG edges in the record are not evenly spaced")
    period = float(np.median(steps))
    edges = edges[edges + READ_SHARE * period <= time[-1]]
    if len(edges) < 2:
        raise ValueError("fewer than two decisions can be read in the record")
    trial = np.interp(edges, time, column(columns, "trial"))
    rises = np.diff(trial)
    if not (np.all(rises > 0) or np.all(rises < 0)):
        raise ValueError("the trial input is not a staircase that steps the same way at every edge")
    return edges, edges + READ_SHARE * period, trial, supply


def offsets(columns):
    """Trial input at which each copy flips, midway between its last low and its first high decision, in volts."""
    names = copy_names(columns)
    edges, reads, trial, supply = decisions(columns)
    rising = trial[-1] > trial[0]
    found = []
    for name in names:
        latch = np.interp(reads, columns["time"], columns[name])
        between = (latch > RAIL_SHARE * supply) & (latch < (1 - RAIL_SHARE) * supply)
        if np.any(between):
            first = int(np.argmax(between))
            raise ValueError(f"{name} reads {latch[first]:.3g} V at {reads[first]:.4g} s, not at a rail")
        high = latch > supply / 2
        flips = np.nonzero(high[1:] != high[:-1])[0]
        if len(flips) == 0:
            raise ValueError(f"{name} never flips between {trial.min() * 1e3:.3g} and {trial.max() * 1e3:.3g} mV")
        if len(flips) > 1:
            raise ValueError(f"{name} flips {len(flips)} times, at edges {', '.join(str(flip + 1) for flip in flips)}")
        index = int(flips[0])
        if high[index + 1] != rising:
            raise ValueError(f"{name} falls as the trial input rises, at {edges[index + 1]:.4g} s")
        found.append((trial[index] + trial[index + 1]) / 2)
    return np.array(found)


def parameters(folder):
    """Mean and sigma of the copies' offsets in volts, with the count of copies and the staircase step."""
    columns = waves.load(Path(folder) / RECORD)
    found = offsets(columns)
    if len(found) < 2:
        raise ValueError("one copy gives no sigma")
    _, _, trial, _ = decisions(columns)
    return {
        "cmp_sigma_v": float(np.std(found, ddof=1)),
        "cmp_mean_v": float(np.mean(found)),
        "copies": len(found),
        "cmp_offsets_v": [float(value) for value in found],
        "cmp_step_v": float(np.median(np.abs(np.diff(trial)))),
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    found = parameters(folder)
    print(f"cmp_sigma_mv = {found['cmp_sigma_v'] * 1e3:.6g}")
    print(f"cmp_mean_mv = {found['cmp_mean_v'] * 1e3:.6g}")
    print(f"cmp_step_mv = {found['cmp_step_v'] * 1e3:.6g}")
    print(f"copies = {found['copies']}")
    for index, value in enumerate(found["cmp_offsets_v"]):
        print(f"cmp_offset{index:02d}_mv = {value * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
