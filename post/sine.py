"""SNDR, SFDR and ENOB of the sine bench, from the output code read in the middle of each output period."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import spectrum  # noqa: E402
import waves  # noqa: E402

def output_codes(columns, first, count, threshold):
    """Codes of samples first .. first+count-1, read in the middle of each output period."""
    return waves.sample_codes(columns, first, count, threshold)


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
