"""Whole-converter decks run as segments side by side: each segment is the bench's deck with its own parameters,
in a folder of its own, on the cells that the sign-off command hands over."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import decks as model_decks  # noqa: E402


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
    return model_decks.finish([model_decks.start(folder, place.name, text)
                               for place, text in zip(places(folder, len(decks)), decks)])


def split(count, segments):
    """Sample counts of equal segments."""
    if segments < 1 or count % segments:
        raise ValueError(f"{count} samples do not split into {segments} equal segments")
    return [count // segments] * segments
