"""Magic's netlist of a drawn cell, with parallel fingers merged and the smallest coupling capacitors grounded."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def value(text):
    """A SPICE number with an optional scale letter (1.5f, 2e-15)."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    if suffix and suffix[0] in SCALE:
        return number * SCALE[suffix[0]]
    if suffix:
        raise ValueError(f"unknown scale in {text!r}")
    return number


def parameters(words):
    found = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"expected name=value, found {word!r}")
        name, text = word.split("=", 1)
        found[name.lower()] = text
    return found


def merge(lines, threshold, ground="VSS"):
    """Netlist lines of one subcircuit, its fingers merged and its couplings under `threshold` farads grounded.

    Fingers that share model, gate, body, the pair of diffusion nets, width and length become one instance with m and
    mult set to their count, so the nominal device is exact and the kit's mismatch is that of the whole area. A coupling
    capacitor under the threshold goes to ground at both of its nets, so each net keeps the capacitance that it sees
    while its neighbour holds still."""
    head, tail, kept = [], [], []
    fingers = defaultdict(list)
    grounded = defaultdict(float)
    coupling = defaultdict(float)
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            (kept if inside else head).append(line)
            continue
        name = words[0].lower()
        if name == ".subckt":
            if inside or tail:
                raise ValueError("more than one subcircuit")
            inside = True
            head.append(line)
        elif name == ".ends":
            if not inside:
                raise ValueError(".ends without .subckt")
            inside = False
            tail.append(line)
        elif not inside:
            raise ValueError(f"line outside the subcircuit: {line.strip()}")
        elif name.startswith("+"):
            raise ValueError("continuation lines are not read")
        elif name.startswith("x") and len(words) >= 6 and MOS.match(words[5]):
            drain, gate, source, body, model = words[1:6]
            sizes = parameters(words[6:])
            if "m" in sizes or "mult" in sizes or "w" not in sizes or "l" not in sizes:
                raise ValueError(f"{words[0]}: expected w and l, and no m or mult")
            key = (model, gate, body, tuple(sorted((drain, source))), value(sizes["w"]), value(sizes["l"]))
            fingers[key].append((drain, source, sizes))
        elif name.startswith("c") and len(words) == 4:
            first, second, capacitance = words[1], words[2], value(words[3])
            if capacitance < 0:
                raise ValueError(f"{words[0]}: negative capacitance")
            if first == second:
                continue
            if ground in (first, second):
                grounded[second if first == ground else first] += capacitance
            elif capacitance < threshold:
                grounded[first] += capacitance
                grounded[second] += capacitance
            else:
                coupling[tuple(sorted((first, second)))] += capacitance
        else:
            kept.append(line)
    if not head or not tail or inside:
        raise ValueError("no complete subcircuit")

    body = []
    for index, ((model, gate, bulk, _, width, length), group) in enumerate(fingers.items()):
        drain, source, _ = group[0]
        count = len(group)
        on_net = defaultdict(float)
        for finger_drain, finger_source, sizes in group:
            for net, side in ((finger_drain, "d"), (finger_source, "s")):
                on_net[net, "a"] += value(sizes.get(f"a{side}", "0"))
                on_net[net, "p"] += value(sizes.get(f"p{side}", "0"))
        sides = count * (2 if drain == source else 1)
        areas = (f"ad={on_net[drain, 'a'] / sides:.6g} pd={on_net[drain, 'p'] / sides:.6g} "
                 f"as={on_net[source, 'a'] / sides:.6g} ps={on_net[source, 'p'] / sides:.6g}")
        body.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {areas} w={width:.6g} l={length:.6g} "
                    f"m={count} mult={count}")
    for index, ((first, second), capacitance) in enumerate(sorted(coupling.items())):
        body.append(f"CC{index} {first} {second} {capacitance * 1e15:.6g}f")
    for index, (net, capacitance) in enumerate(sorted(grounded.items())):
        body.append(f"CG{index} {net} {ground} {capacitance * 1e15:.6g}f")
    return head + kept + body + tail


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--threshold-ff", type=float, required=True)
    parser.add_argument("--ground", default="VSS")
    options = parser.parse_args(arguments)
    if not options.netlist.is_file():
        sys.exit(f"{options.netlist}: no such netlist")
    lines = merge(options.netlist.read_text().splitlines(), options.threshold_ff * 1e-15, options.ground)
    options.output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
