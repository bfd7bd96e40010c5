"""Block decks that the model runs side by side at one corner, each in a folder of its own, on the cells that the
sign-off command hands over."""
import os
import re
import subprocess
from pathlib import Path

FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such command"
                   r"|could not find a valid modelname", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# the static deck is read at nominal matching in every sample, because the model draws the random part itself
NOMINAL = ".param MC_MM_SWITCH=0"


def body(deck, root, cells):
    """The deck's lines after its title, with includes of cell netlists dropped (the sign-off netlist carries
    them) and every other include written out in place."""
    lines = []
    for line in deck.read_text().replace("$ROOT", str(root)).splitlines()[1:]:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        included = Path(match[1]) if Path(match[1]).is_absolute() else deck.parent / match[1]
        if not included.is_file():
            raise ValueError(f"{deck}: included file {included} is missing")
        if included.resolve().parent == cells.resolve():
            continue
        lines.extend(included.read_text().replace("$ROOT", str(root)).splitlines())
    return "\n".join(lines)


def deck_text(deck, root, nominal=False, parameters=None):
    """A run's deck: header, cells, the deck's body, and any parameters given last, so that they win."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [f"* {deck.name} at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"']
    if nominal:
        lines.append(NOMINAL)
    text = body(deck, root, root / "spice")
    if parameters:
        overrides = ".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
        text, found = re.subn(r"(?mi)^\.end\s*$", lambda match: overrides + "\n.end", text)
        if found != 1:
            raise ValueError(f"{deck.name}: the deck must end with exactly one .end line")
    lines += [f'.include "{netlist}"', text]
    return "\n".join(lines) + "\n"


def start(folder, name, text):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    # no .spiceinit here: ngspice would take it in place of the sign-off one under SPICE_USERINIT_DIR
    (place / "run.sp").write_text(text)
    log = open(place / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    return place, log, process


def finish(started):
    """Wait for every run; raise with the first problem of each failed one."""
    problems = []
    for place, log, process in started:
        process.wait()
        log.close()
        text = (place / "run.log").read_text()
        problem = FATAL.search(text)
        if process.returncode != 0 or problem:
            problems.append(f"{place.name}: {problem[0] if problem else f'exit code {process.returncode}'}")
    if problems:
        raise RuntimeError(f"ngspice failed ({'; '.join(problems)}); see the logs in {started[0][0].parent}")
    return [place for place, _, _ in started]


def run(folder, decks, root, nominal=(), parameters=None, at_once=3):
    """Run {name: deck path} in folder/name, at most `at_once` side by side, those named in `nominal` at nominal
    matching, each with its own parameters if `parameters` names it."""
    parameters = parameters or {}
    names = list(decks)
    places = []
    for first in range(0, len(names), at_once):
        group = names[first:first + at_once]
        places += finish([start(folder, name, deck_text(Path(decks[name]), root, name in nominal, parameters.get(name)))
                          for name in group])
    return places


def figures(log_path, names):
    """Figures printed as name = number in an ngspice log; every name must be there, once or more (the last counts)."""
    path = Path(log_path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    found = {}
    for name, value in FIGURE.findall(path.read_text()):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}
