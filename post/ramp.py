"""Ramp bench: runs the ramp deck on the cells that the sign-off command hands over, then reads missing codes, DNL and INL."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import headroom  # noqa: E402
import linearity  # noqa: E402
import waves  # noqa: E402

FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such command", re.I | re.M)


def expand(deck, root, folder):
    """The deck's body with its includes given whole paths. A cosimulation's compiled model is linked into the run
    folder, because ngspice lowers the case of the path in sim_args."""
    lines = []
    for line in deck.read_text().replace("$ROOT", str(root)).splitlines()[1:]:
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            included = Path(match[1]) if Path(match[1]).is_absolute() else deck.parent / match[1]
            if not included.is_file():
                raise ValueError(f"{deck}: included file {included} is missing")
            text = included.read_text().replace("$ROOT", str(root))
            lines.extend(link_models(text, folder).splitlines())
        else:
            lines.append(link_models(line, folder))
    return "\n".join(lines)


def link_models(text, folder):
    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise ValueError(f"the cosimulation model {target} is missing")
        place = folder / f"cosim_{target.name}"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}"

    return re.sub(r'(sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def with_headroom_probes(body, probe_list):
    """The deck's body saving every current source's Vds and Vdsat, written to headroom.txt with the clock."""
    vectors = ["v(xdut.ckg)"] + [name for vds, vdsat, _ in probe_list for name in (vds, vdsat)]
    saves = "\n".join(f".save {name}" for name in vectors)
    if not re.search(r"(?m)^\.endc", body):
        raise ValueError("the ramp deck has no .control section to write the headroom record from")
    body = re.sub(r"(?m)^\.endc", "wrdata headroom.txt " + " ".join(vectors) + "\n.endc", body, count=1)
    return saves + "\n" + body


def deck_text(deck, folder, root, probe_list, parameters):
    """The run's deck: header, cells, the ramp deck with headroom probes, and this segment's parameters last."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = with_headroom_probes(expand(deck, root, folder), probe_list)
    overrides = ".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    body, found = re.subn(r"(?m)^\.end\s*$", lambda match: overrides + "\n.end", body)
    if found != 1:
        raise ValueError(f"{deck}: the deck must end with exactly one .end line")
    return f"* {deck.name} at {os.environ.get('SIGNOFF_CORNER', '')}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"


def run_segments(deck, folder, root, probe_list, segments):
    """Run every segment in a folder of its own, at the same time, one thread each; any error of a run raises."""
    started = []
    for index, parameters in enumerate(segments):
        place = folder / f"segment{index}"
        place.mkdir(exist_ok=True)
        (place / "ramp_run.sp").write_text(deck_text(deck, place, root, probe_list, parameters))
        log = open(place / "ramp_run.log", "w")
        started.append((place, log, subprocess.Popen(["ngspice", "-b", "ramp_run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)))
    problems = []
    for place, log, process in started:
        process.wait()
        log.close()
        text = (place / "ramp_run.log").read_text()
        problem = FATAL.search(text)
        if process.returncode != 0 or problem:
            problems.append(f"{place.name}: {problem[0] if problem else f'exit code {process.returncode}'}")
    if problems:
        raise RuntimeError(f"ngspice failed ({'; '.join(problems)}); see the logs in {folder}")


def segment_parameters(start, stop, count, segments):
    """Equal parts of the ramp, each with count/segments samples and the same slope."""
    if count % segments:
        raise ValueError(f"{count} samples do not split into {segments} equal segments")
    step = (stop - start) / segments
    return [{"vstart": start + index * step, "vstop": start + (index + 1) * step, "samples": count // segments}
            for index in range(segments)]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--start", type=float, default=-0.45)
    parser.add_argument("--stop", type=float, default=0.45)
    parser.add_argument("--segments", type=int, default=1)
    options = parser.parse_args(arguments)
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    probe_list = headroom.probes(root / "spice" / "lodex.spice", sorted((root / "spice").glob("lodex_*.spice")))
    segments = segment_parameters(options.start, options.stop, options.count, options.segments)
    run_segments(options.deck.resolve(), folder, root, probe_list, segments)

    codes, margins = [], []
    for index, parameters in enumerate(segments):
        place = folder / f"segment{index}"
        columns = waves.load(place / "codes.txt")
        codes.append(waves.sample_codes(columns, options.first, parameters["samples"], threshold))
        edges = waves.rising_edges(columns["time"], columns["clk"], threshold)
        window = (edges[options.first], edges[options.first + parameters["samples"]])
        margins.append(headroom.margin(waves.load(place / "headroom.txt"), probe_list, "xdut.ckg", threshold, *window))
    for name, value in linearity.figures(np.concatenate(codes)).items():
        print(f"{name} = {value:.4g}")
    worst, where = min(margins)
    print(f"tail_margin_mv = {worst * 1e3:.4g}")
    print(f"least headroom at {where.split('[')[0]}")


if __name__ == "__main__":
    main()
