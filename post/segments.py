"""Whole-converter decks run as segments side by side: each segment is the bench's deck with its own parameters,
in a folder of its own, on the cells that the sign-off command hands over."""
import os
import re
import subprocess
from pathlib import Path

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


def deck_text(body, deck_name, parameters):
    """The run's deck: header, cells, the body, and this segment's parameters last, so that they win."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    overrides = ".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    body, found = re.subn(r"(?m)^\.end\s*$", lambda match: overrides + "\n.end", body)
    if found != 1:
        raise ValueError(f"{deck_name}: the deck must end with exactly one .end line")
    return f"* {deck_name} at {os.environ.get('SIGNOFF_CORNER', '')}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"


def places(folder, count):
    """Run folders segment0 .. segment(count-1) under folder, made if missing."""
    made = [folder / f"segment{index}" for index in range(count)]
    for place in made:
        place.mkdir(exist_ok=True)
    return made


def run(folder, decks):
    """Run each deck text in folder/segmentN at the same time, one thread each; any error of a run raises."""
    started = []
    for place, text in zip(places(folder, len(decks)), decks):
        (place / "run.sp").write_text(text)
        log = open(place / "run.log", "w")
        started.append((place, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)))
    problems = []
    for place, log, process in started:
        process.wait()
        log.close()
        text = (place / "run.log").read_text()
        problem = FATAL.search(text)
        if process.returncode != 0 or problem:
            problems.append(f"{place.name}: {problem[0] if problem else f'exit code {process.returncode}'}")
    if problems:
        raise RuntimeError(f"ngspice failed ({'; '.join(problems)}); see the logs in {folder}")
    return [place for place, _, _ in started]


def split(count, segments):
    """Sample counts of equal segments."""
    if segments < 1 or count % segments:
        raise ValueError(f"{count} samples do not split into {segments} equal segments")
    return [count // segments] * segments
