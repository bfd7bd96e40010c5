"""Worst of several figures that a deck prints, as one figure: the slowest bias line, the worse end pair."""
import argparse
import math
import os
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# an ngspice .meas line carries the interval after the value
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def figures(text, names, nonnegative=False, pattern=FIGURE):
    """Value of each named figure, read from lines of the form 'name = number'."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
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
        # a negative wake time means that the measure found its crossing before PD fell
        if nonnegative and value < 0:
            raise ValueError(f"{name}: negative value {value}")
        found[name] = value
    missing = sorted(wanted - found.keys())
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def worst(values, magnitude=False):
    """Largest value, or largest magnitude."""
    if not values:
        raise ValueError("no figures")
    return max(abs(value) if magnitude else value for value in values.values())


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--magnitude", action="store_true")
    parser.add_argument("--nonnegative", action="store_true")
    parser.add_argument("--log", default="run.log")
    options = parser.parse_args(arguments)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.log
    if not path.is_file():
        raise SystemExit(f"{path}: no such log")
    values = figures(path.read_text(errors="replace"), options.names, options.nonnegative)
    print(f"{options.output} = {worst(values, options.magnitude):.4g}")


if __name__ == "__main__":
    main()
