"""Model bench: runs the block decks at one corner and sample, builds the converter's error model from them, draws
100 converters and prints the worst SNDR near fs/10 and near Nyquist."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cmp_mismatch  # noqa: E402
import converter  # noqa: E402
import decks  # noqa: E402
import folder_mismatch  # noqa: E402
import noise  # noqa: E402
import static  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "static": ROOT / "benches/blocks/folder_array.sp",
    "nudged": ROOT / "benches/blocks/folder_array.sp",
    "folder": ROOT / "benches/model/folder_mismatch.sp",
    "comparator": ROOT / "benches/model/cmp_mismatch.sp",
    "noise": ROOT / "benches/model/noise.sp",
    "ladder": ROOT / "benches/blocks/ladder.sp",
}
# the step of the ladder testbench, differential at the input
LADDER_STEP = 0.8
# raise of pair 20's gate in the nudged run of the folder array, and the edge that pair makes
NUDGE = 0.01
NUDGED_PAIR = 20
CONVERTERS = 100
RECORD = 1024
CYCLES = 101
CYCLES_NYQUIST = 509
# input frequencies of the sweep, as cycles in the record, odd so that every code is hit
SWEEP = (13, 51, 101, 151, 201, 301, 401, 461, 509)
SEED_BASE = 1000


def ladder_shares(folder, tap_gain):
    """Errors of the end pair at the step's final level and of the tops, as shares of the full-scale step."""
    found = decks.figures(folder / "run.log", ["err_pair39_mv", "err_top_mv"])
    step_gate = LADDER_STEP * tap_gain
    return found["err_pair39_mv"] * 1e-3 / step_gate, found["err_top_mv"] * 1e-3 / step_gate


def kernel(static_edges, nudged_edges):
    """Shift of the edges around pair 20's own when its gate is raised, per volt of gate offset in the sense of the
    model (a positive offset asks for a higher input)."""
    centre = converter.edge_of_pair(NUDGED_PAIR)
    window = np.arange(centre - converter.SPREAD, centre + converter.SPREAD + 1)
    return (np.asarray(nudged_edges)[window] - np.asarray(static_edges)[window]) / -NUDGE


def nominal_corner(static_folder, comparator_folder):
    """The converter at nominal matching and without noise, as the ramp sees it: the static edges of the extracted
    array and the comparators' common offset."""
    edges, slopes = static.edges(static_folder)
    return converter.Corner(edges, slopes, cmp_mean_fold=cmp_mismatch.parameters(comparator_folder)["cmp_mean_v"])


def corner_from(places):
    """The corner's error model from the run folders of every deck."""
    edges, slopes = static.edges(places["static"])
    nudged, _ = static.edges(places["nudged"])
    fold = folder_mismatch.parameters(places["folder"])
    compare = cmp_mismatch.parameters(places["comparator"])
    settle_end, settle_top = ladder_shares(places["ladder"], fold["tap_gain"])
    return converter.Corner(
        static_edges=edges, fold_slopes=slopes, tap_gain=fold["tap_gain"],
        overdrive=fold["tail_current_a"] / fold["pair_gm_s"], pair_sigma_gate=fold["pair_sigma_v"],
        tail_sigma=fold["tail_sigma"], segment_sigma=fold["stripe_sigma"] / np.sqrt(converter.STRIPES),
        cmp_sigma_fold=compare["cmp_sigma_v"], cmp_mean_fold=compare["cmp_mean_v"],
        noise=noise.parameters(places["noise"])["input_noise_v"], settle_end=settle_end, settle_top=settle_top,
        kernel=kernel(edges, nudged))


def figures(corner, seed, converters=CONVERTERS):
    """Every figure that the bench prints, by name."""
    worst, median = converter.worst_sndr(corner, converters, RECORD, CYCLES, seed)
    worst_nyquist, median_nyquist = converter.worst_sndr(corner, converters, RECORD, CYCLES_NYQUIST, seed + 1)
    inputs = converter.sine_record(RECORD, CYCLES, phase=0.3)
    nominal = converter.convert(corner, converter.nominal_draw(), inputs)
    tap_voltage = corner.tap_gain * converter.LSB
    budget = {f"edge_{term}_mv": value * 1e3 for term, value in converter.term_sigmas(corner, converters, seed).items()}
    return budget | {
        "edge_static_mv": converter.static_error(corner) * 1e3,
        "sndr_db": worst, "sndr_median_db": median, "sndr_nyq_db": worst_nyquist,
        "sndr_nyq_median_db": median_nyquist, "sndr_nominal_db": converter.sndr_db(nominal, CYCLES),
        "pair_sigma_mv": corner.pair_sigma_gate / corner.tap_gain * 1e3, "tail_sigma_pct": corner.tail_sigma * 100,
        "overdrive_mv": corner.overdrive * 1e3, "segment_sigma_pct": corner.segment_sigma * 100,
        "cmp_sigma_mv": corner.cmp_sigma_fold * 1e3, "noise_uv": corner.noise * 1e6,
        "ladder_inl_lsb": converter.ladder_inl_peak(corner.segment_sigma),
        "tail_inl_lsb": converter.tail_inl_peak(corner.tail_sigma, corner.overdrive, tap_voltage),
        "settle_end_pct": corner.settle_end * 100, "front_gain": corner.tap_gain,
        "spread_own": corner.kernel[converter.SPREAD] * corner.tap_gain,
        "spread_rms": float(np.sqrt(np.sum(corner.kernel[::2] ** 2)) * corner.tap_gain),
    }


def sweep(corner, seed, converters=CONVERTERS):
    """Worst and median SNDR at each input frequency of SWEEP, named by the cycles in the record."""
    result = {}
    for cycles in SWEEP:
        worst, median = converter.worst_sndr(corner, converters, RECORD, cycles, seed)
        result[f"sndr_c{cycles:03d}_db"] = worst
        result[f"sndr_median_c{cycles:03d}_db"] = median
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--converters", type=int, default=CONVERTERS)
    options = parser.parse_args(arguments)
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = SEED_BASE + int(os.environ.get("SIGNOFF_SEED", "0"))
    places = dict(zip(DECKS, decks.run(folder, DECKS, ROOT, nominal=("static", "nudged", "ladder"),
                                       parameters={"nudged": {"nudge": NUDGE}})))
    corner = corner_from(places)
    results = figures(corner, seed, options.converters) | sweep(corner, seed, options.converters)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
