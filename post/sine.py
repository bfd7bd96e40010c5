"""Sine bench: runs the sine deck as segments of one coherent record, then reads SNDR, SFDR and ENOB."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import segments  # noqa: E402
import spectrum  # noqa: E402
import waves  # noqa: E402


def output_codes(columns, first, count, threshold):
    """Codes of samples first .. first+count-1, read in the middle of each output period."""
    return waves.sample_codes(columns, first, count, threshold)


def segment_parameters(first, count, parts):
    """Each segment's warm-up, sample count and its first sample's place in the record."""
    sizes = segments.split(count, parts)
    return [{"first": first, "samples": size, "shift": index * size} for index, size in enumerate(sizes)]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--segments", type=int, default=1)
    options = parser.parse_args(arguments)
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    deck = options.deck.resolve()
    parts = segment_parameters(options.first, options.count, options.segments)
    if "SIGNOFF_VCM" in os.environ:
        parts = [part | {"vcm": float(os.environ["SIGNOFF_VCM"])} for part in parts]
    places = segments.places(folder, len(parts))
    segments.run(folder, [segments.deck_text(segments.expand(deck, root, place), deck.name, parameters)
                          for place, parameters in zip(places, parts)])

    codes = []
    for place, parameters in zip(places, parts):
        columns = waves.load(place / "codes.txt")
        edges = waves.rising_edges(columns["time"], columns["clk"], threshold)
        waves.check_resolved(columns, edges[options.first] - waves.BEFORE_FIRST, 2 * threshold)
        codes.append(output_codes(columns, options.first, parameters["samples"], threshold))
    codes = np.concatenate(codes)
    np.savetxt(folder / "sine_codes.txt", codes, fmt="%d", header="code", comments="")
    for name, value in spectrum.figures(codes, options.cycles).items():
        print(f"{name} = {value:.4f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")


if __name__ == "__main__":
    main()
