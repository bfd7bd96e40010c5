"""Wake bench: time from PD falling to the last departure of D from 1 LSB of its settled code."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import waves  # noqa: E402

SETTLED_READINGS = 3


def wake_time(columns, threshold, period, phase_step):
    """Seconds from PD falling to the last instant at which D lay more than 1 LSB from its settled code, plus the
    step between the tested PD phases, because PD may fall anywhere in that step."""
    time = columns["time"]
    falls = waves.falling_edges(time, columns["pd"], threshold)
    if len(falls) != 1:
        raise ValueError(f"PD falls {len(falls)} times in the record, not once")
    start = falls[0]
    end = time[-1]
    settled_at = end - period * np.arange(SETTLED_READINGS) - period / 4
    if settled_at.min() <= start:
        raise ValueError("the record ends too soon after PD falls to show a settled code")
    settled = waves.codes(columns, settled_at, threshold)
    if settled.max() - settled.min() > 1:
        raise ValueError(f"D has not settled by the end of the record: {settled.tolist()}")
    target = int(np.median(settled))
    after = time >= start
    trace = waves.code_trace(columns, threshold)
    outside = after & (np.abs(trace - target) > 1)
    if not outside.any():
        raise ValueError("D never lay outside 1 LSB of its settled code after PD fell, so the power-down state was not seen")
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= time.size:
        raise ValueError("D is outside 1 LSB of its settled code at the end of the record")
    return time[last + 1] - start + phase_step


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--phase-share", type=float, required=True)
    parser.add_argument("--record", default="codes.txt")
    options = parser.parse_args(arguments)
    columns = waves.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / options.record)
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    period = waves.period(columns, threshold)
    waves.check_resolved(columns, columns["time"][-1] - period / 4, 2 * threshold)
    print(f"wake_ns = {wake_time(columns, threshold, period, options.phase_share * period) * 1e9:.3f}")


if __name__ == "__main__":
    main()
