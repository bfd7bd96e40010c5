"""Bias bench: wake time of the slowest bias line, from the per-line wake times that the deck prints."""
import argparse
import math
import os
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def line_times(text, names):
    """Wake time of each named line, read from lines of the form 'name = number'."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise ValueError(f"{name} is printed more than once")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{name}: unreadable value {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name}: value {match.group(2)!r} is not finite")
        # a negative time means that the measure found its crossing before PD fell
        if value < 0:
            raise ValueError(f"{name}: negative wake time {value}")
        found[name] = value
    missing = sorted(wanted - found.keys())
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def slowest(times):
    if not times:
        raise ValueError("no line times")
    return max(times.values())


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="+")
    parser.add_argument("--log", default="run.log")
    options = parser.parse_args(arguments)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.log
    if not path.is_file():
        raise SystemExit(f"{path}: no such log")
    times = line_times(path.read_text(errors="replace"), options.names)
    print(f"wake_lines_ns = {slowest(times):.3f}")


if __name__ == "__main__":
    main()
