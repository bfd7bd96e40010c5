"""Power bench: the converter's deck with each block on a supply net of its own behind a zero-volt source, so that
the total can be read block by block."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import decks  # noqa: E402
import worst  # noqa: E402
import segments  # noqa: E402

TOP = "lodex"
SUPPLIES = ("VDDA", "VDDD")
TOTALS = ("analog_mw", "digital_mw", "active_mw")
# the strings hang from the front end's outputs, so their current is a share of the front end's supply current
LADDER = "lodex_ladder"
LADDER_TOPS = ("OP", "ON")
LADDER_SUPPLIER = "tha"
# the sum of the blocks may miss the total by this share, which covers the averaging of separate measures
REMAINDER_SHARE = 0.001


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text):
    """{subcircuit name: its ports}, lower case, from every .subckt line of a netlist."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def block_name(cell):
    return cell.lower().removeprefix(f"{TOP}_")


def probe(text, ports):
    """The netlist with every block of the top cell on supply nets of its own and the ladder's tops behind sources
    of their own. Returns the text and {block: [ammeter names]}; each ammeter reads the block's current as positive."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{TOP}\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"the netlist must define subcircuit {TOP} exactly once")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ValueError(f"subcircuit {TOP} has no .ends")

    ammeters = {}
    sources = []

    def insert(block, name, net, own):
        sources.append(f"{name} {net} {own} 0")
        ammeters.setdefault(block, []).append(name)

    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words if "=" not in word]
        options = [word for word in words if "=" in word]
        cell = positional[-1].lower()
        nodes = positional[1:-1]
        block = block_name(cell)

        # every pin on a converter supply, whatever the pin is called
        for supply in SUPPLIES:
            places = [place for place, node in enumerate(nodes) if node.upper() == supply]
            if not places:
                continue
            own = f"{supply}_{block.upper()}"
            for place in places:
                nodes[place] = own
            name = f"vpower_{block}_{supply.lower()}"
            if name not in {line.split()[0] for line in sources}:
                insert(block, name, supply, own)

        if cell == LADDER:
            if cell not in ports:
                raise ValueError(f"no port list for {cell}")
            if len(ports[cell]) != len(nodes):
                raise ValueError(f"{words[0]} has {len(nodes)} nodes, {cell} has {len(ports[cell])} ports")
            for top in LADDER_TOPS:
                if top.lower() not in ports[cell]:
                    raise ValueError(f"{cell} has no port {top}")
                place = ports[cell].index(top.lower())
                net = nodes[place]
                nodes[place] = f"{net}_LADDER"
                insert("ladder", f"vpower_ladder_{top.lower()}", net, nodes[place])

        lines[index] = " ".join([words[0], *nodes, positional[-1], *options])

    if "ladder" not in ammeters:
        raise ValueError(f"subcircuit {TOP} holds no {LADDER}")
    if not any(name != "ladder" for name in ammeters):
        raise ValueError(f"no block of {TOP} is on {' or '.join(SUPPLIES)}")
    return "\n".join(lines[:end] + sources + lines[end:]), ammeters


def top_instance(text):
    """Name of the one instance of the top cell in the testbench."""
    names = [words[0] for words in (line.split() for line in logical_lines(text))
             if words and words[0][0].lower() == "x" and words[-1].lower() == TOP]
    if len(names) != 1:
        raise ValueError(f"the testbench must hold exactly one instance of {TOP}, not {len(names)}")
    return names[0].lower()


def measures(ammeters, instance):
    """Save and average lines for every ammeter, over the deck's own window tfrom to tto."""
    lines = []
    for names in ammeters.values():
        for name in names:
            current = f"i(v.{instance}.{name})"
            lines.append(f".save {current}")
            lines.append(f".meas tran {name} avg par('{current}*vdd*1000') from={{tfrom}} to={{tto}}")
    return lines


def measured(text, names):
    """Value of each named measure in an ngspice log, from lines of the form 'name = number ...'."""
    return worst.figures(text, names, pattern=worst.MEASURE)


def split(found, ammeters):
    """Power of each block in mW, the ladder's share taken from its supplier, and the remainder against the total."""
    blocks = {block: sum(found[name] for name in names) for block, names in ammeters.items()}
    if LADDER_SUPPLIER not in blocks:
        raise ValueError(f"the ladder's supplier {LADDER_SUPPLIER} has no ammeter")
    blocks[LADDER_SUPPLIER] -= blocks["ladder"]
    for block, value in blocks.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{block}: power {value} mW, so its ammeter is not in its supply path")
    active = found["active_mw"]
    remainder = active - sum(blocks.values())
    if abs(remainder) > REMAINDER_SHARE * abs(active):
        raise ValueError(f"the blocks sum to {active - remainder:.4f} mW against {active:.4f} mW in all")
    return {f"{block}_mw": value for block, value in blocks.items()} | {"remainder_mw": remainder}


def undefined_cells(text, ports):
    """Subcircuits that instances call but no netlist defines."""
    called = {[word for word in words if "=" not in word][-1].lower()
              for words in (line.split() for line in logical_lines(text)) if words and words[0][0].lower() == "x"}
    return sorted(cell for cell in called if cell not in ports and not cell.startswith("sky130_fd_pr__"))


def deck_text(deck, folder, root, netlist):
    body = segments.expand(deck, root, folder)
    ports = subcircuit_ports(netlist.read_text() + "\n" + body)
    # the sign-off command hands over only the cells in the bench's list, and a resynthesized encoder may call others
    missing = undefined_cells(body, ports)
    if missing:
        raise ValueError(f"add to the power bench's cell list: {', '.join(missing)}")
    body, ammeters = probe(body, ports)
    added = measures(ammeters, top_instance(body))
    body, found = re.subn(r"(?m)^\.end\s*$", lambda match: "\n".join(added) + "\n.end", body)
    if found != 1:
        raise ValueError(f"{deck.name}: the deck must end with exactly one .end line")
    header = os.environ["SIGNOFF_HEADER"]
    text = f"* {deck.name} at {os.environ.get('SIGNOFF_CORNER', '')}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"
    return text, ammeters


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    options = parser.parse_args(arguments)
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    text, ammeters = deck_text(options.deck.resolve(), folder, root, Path(os.environ["SIGNOFF_NETLIST"]))
    place, = decks.finish([decks.start(folder, "power", text)])
    names = [name for names in ammeters.values() for name in names]
    found = measured((place / "run.log").read_text(errors="replace"), [*TOTALS, *names])
    for name, value in ({name: found[name] for name in TOTALS} | split(found, ammeters)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
