"""Ramp bench: runs the ramp deck on the cells that the sign-off command hands over, then reads missing codes, DNL and INL."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench as model_bench  # noqa: E402
import converter  # noqa: E402
import decks  # noqa: E402
import headroom  # noqa: E402
import linearity  # noqa: E402
import segments  # noqa: E402
import waves  # noqa: E402


def with_headroom_probes(body, probe_list):
    """The deck's body saving every current source's Vds and Vdsat, written to headroom.txt with the clocks."""
    vectors = ["v(xdut.ckg)", "v(xdut.ckd)"] + [name for vds, vdsat, _ in probe_list for name in (vds, vdsat)]
    saves = "\n".join(f".save {name}" for name in vectors)
    if not re.search(r"(?m)^\.endc", body):
        raise ValueError("the ramp deck has no .control section to write the headroom record from")
    body = re.sub(r"(?m)^\.endc", "wrdata headroom.txt " + " ".join(vectors) + "\n.endc", body, count=1)
    return saves + "\n" + body


def deck_text(deck, folder, root, probe_list, parameters):
    """The run's deck: header, cells, the ramp deck with headroom probes, and this segment's parameters last."""
    body = with_headroom_probes(segments.expand(deck, root, folder), probe_list)
    return segments.deck_text(body, deck.name, parameters)


def segment_parameters(start, stop, count, parts, first):
    """Equal parts of the ramp, each with count/parts samples after `first` periods of warm-up, and the same slope."""
    sizes = segments.split(count, parts)
    step = (stop - start) / parts
    return [{"vstart": start + index * step, "vstop": start + (index + 1) * step, "samples": size, "first": first}
            for index, size in enumerate(sizes)]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--start", type=float, default=-0.45)
    parser.add_argument("--stop", type=float, default=0.45)
    parser.add_argument("--segments", type=int, default=1)
    options = parser.parse_args(arguments)
    common_mode = os.environ.get("SIGNOFF_VCM")
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    # the probes come from the netlists that are simulated, so a drawn block is probed on its extracted devices
    probe_list = headroom.probes(root / "spice" / "lodex.spice", [Path(os.environ["SIGNOFF_NETLIST"])])
    parts = segment_parameters(options.start, options.stop, options.count, options.segments, options.first)
    if common_mode is not None:
        parts = [part | {"vcm": float(common_mode)} for part in parts]
    deck = options.deck.resolve()
    places = segments.places(folder, len(parts))

    # the model's decks at this corner run beside the ramp, at the same common mode
    model_decks = {name: model_bench.DECKS[name] for name in ("static", "comparator")}
    shifted = {"static": {"vcm": float(common_mode)}} if common_mode is not None else {}
    model_runs = [decks.start(folder / "model", name, decks.deck_text(path, root, parameters=shifted.get(name)))
                  for name, path in model_decks.items()]
    segments.run(folder, [deck_text(deck, place, root, probe_list, parameters) for place, parameters in zip(places, parts)])
    model_places = dict(zip(model_decks, decks.finish(model_runs)))

    codes, margins = [], []
    for place, parameters in zip(places, parts):
        columns = waves.load(place / "codes.txt")
        codes.append(waves.sample_codes(columns, options.first, parameters["samples"], threshold))
        edges = waves.rising_edges(columns["time"], columns["clk"], threshold)
        waves.check_resolved(columns, edges[options.first] - waves.BEFORE_FIRST, 2 * threshold)
        window = (edges[options.first], edges[options.first + parameters["samples"]])
        margins.append(headroom.stage_margins(waves.load(place / "headroom.txt"), probe_list, "xdut.ckg", threshold,
                                              *window, hold_clock="xdut.ckd"))
    codes = np.concatenate(codes)
    step = (options.stop - options.start) / options.count
    for name, value in (linearity.figures(codes) | linearity.transfer(codes, options.start, step)).items():
        print(f"{name} = {value:.4g}")
    stages = {name: min(part[name] for part in margins) for name in margins[0]}
    worst, where = min(stages.values())
    print(f"tail_margin_mv = {worst * 1e3:.4g}")
    print(f"least headroom at {where.split('[')[0]}")
    for name, (value, _) in sorted(stages.items()):
        print(f"tail_margin_{name}_mv = {value * 1e3:.4g}")

    corner = model_bench.nominal_corner(model_places["static"], model_places["comparator"])
    inputs = options.start + step * np.arange(options.count)
    model_codes = converter.convert(corner, converter.nominal_draw(), inputs)
    np.savetxt(folder / "ramp_codes.txt", np.column_stack([inputs, codes, model_codes]), fmt=["%.6f", "%d", "%d"],
               header="input transistor model", comments="")
    for name, value in agreement(codes, model_codes).items():
        print(f"{name} = {value:.4g}")


def agreement(transistor_codes, model_codes):
    """Share of samples (%) on which the model's code differs from the transistors', and the largest difference."""
    transistor_codes = np.asarray(transistor_codes)
    model_codes = np.asarray(model_codes)
    if transistor_codes.shape != model_codes.shape or transistor_codes.size == 0:
        raise ValueError("the model and the transistors must give a code for every sample")
    difference = np.abs(model_codes.astype(int) - transistor_codes.astype(int))
    return {"model_differ_pct": 100 * np.count_nonzero(difference) / difference.size,
            "model_max_diff_lsb": int(difference.max())}


if __name__ == "__main__":
    main()
