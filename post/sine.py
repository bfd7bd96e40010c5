"""SNDR, SFDR and ENOB of the sine bench, from the output code read in the middle of each output period."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import spectrum  # noqa: E402
import waves  # noqa: E402

READ_AFTER_EDGE = 2.5e-9


def output_codes(columns, first, count, threshold):
    """Codes of samples first .. first+count-1; sample n is read after rising edge n+2 of CLK."""
    edges = waves.rising_edges(columns["time"], columns["clk"], threshold)
    if len(edges) < first + count + 2:
        raise ValueError(f"the record holds {len(edges)} clock edges, fewer than the {first + count + 2} needed")
    return waves.codes(columns, edges[first + 2:first + count + 2] + READ_AFTER_EDGE, threshold)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--record", default="codes.txt")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    columns = waves.load(folder / options.record)
    codes = output_codes(columns, options.first, options.count, threshold)
    for name, value in spectrum.figures(codes, options.cycles).items():
        print(f"{name} = {value:.4f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")


if __name__ == "__main__":
    main()
