#!/usr/bin/env python3
"""Turn a flat gate-level Verilog netlist of standard cells into a SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

# XSPICE defaults every delay to 1 ns, so each one is given here
COSIM_DELAYS = {"input": "10p", "logic": "400p", "edge": "100p", "load": "1e-15"}


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^(input|output|inout|wire)\b(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}(?:\s*\[\s*\d+\s*\])?)?\s*\)")


def plain_name(identifier):
    name = identifier.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name


def parse_verilog(path, top=None):
    """Return (module name, port list, directions, instances) of the top module."""
    text = strip_comments(Path(path).read_text())
    modules = MODULE.findall(text)
    if not modules:
        raise NetlistError(f"{path}: no complete module found")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path}: several modules, name the top one")
        name, header, body = modules[0]
    else:
        chosen = [m for m in modules if plain_name(m[0]) == top]
        if not chosen:
            raise NetlistError(f"{path}: module {top} not found")
        name, header, body = chosen[0]

    ports = [plain_name(p) for p in header.replace("\n", " ").split(",") if p.strip()]
    directions = {}
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, rest = declaration.groups()
            if re.search(r"\[\s*\d+\s*:\s*\d+\s*\]", rest):
                raise NetlistError(f"{path}: bus '{statement}', run splitnets -ports first")
            for item in rest.split(","):
                if kind != "wire":
                    directions[plain_name(item)] = kind
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"{path}: '{statement}' needs a buffer cell (insbuf)")
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"{path}: cannot read '{statement[:60]}'")
        cell, label, connections = instance.groups()
        pins = {}
        if re.search(r"\d+\s*'\s*[bhdo]", connections, re.I):
            raise NetlistError(f"{path}: {plain_name(label)} has a constant input, map it to a tie cell")
        consumed = CONNECTION.sub("", connections).replace(",", "").strip()
        if consumed:
            raise NetlistError(f"{path}: {plain_name(label)} has unreadable connections '{consumed[:40]}'")
        for pin, net in CONNECTION.findall(connections):
            pins[plain_name(pin)] = plain_name(net) if net else None
        instances.append((plain_name(cell), plain_name(label), pins))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"{path}: port {port} has no direction")
    if not instances:
        raise NetlistError(f"{path}: module {plain_name(name)} has no cells")
    return plain_name(name), ports, directions, instances


def spice_node(name):
    node = re.sub(r"[^A-Za-z0-9_]", "_", name.strip())
    return node.rstrip("_") or "_"


def convert(verilog, cells_file, power="VDDD", ground="VSS", top=None, expect_ports=None):
    name, ports, directions, instances = parse_verilog(verilog, top)
    if expect_ports is not None and ports != expect_ports:
        raise NetlistError(f"port order {' '.join(ports)} differs from {' '.join(expect_ports)}")
    library = read_cell_ports(cells_file)

    rails = {"power": power, "ground": ground}
    # SPICE node names ignore case
    nodes = {spice_node(rail).lower(): f"supply {rail}" for rail in rails.values()}

    def node_of(net):
        node = spice_node(net)
        owner = nodes.setdefault(node.lower(), net)
        if owner != net:
            raise NetlistError(f"net {net} and {owner} both map to node {node}")
        return node

    for port in ports:
        node_of(port)

    lines = [f".subckt {name} {' '.join(spice_node(p) for p in ports)} {power} {ground}"]
    for cell, label, pins in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} of {label} is not in {cells_file}")
        unknown = set(pins) - set(library[cell])
        if unknown:
            raise NetlistError(f"{label}: {cell} has no pin {', '.join(sorted(unknown))}")
        terminals = []
        for pin in library[cell]:
            if pin in POWER_PINS:
                terminals.append(rails[POWER_PINS[pin]])
            elif pins.get(pin):
                terminals.append(node_of(pins[pin]))
            else:
                # only an output may be left open, and it gets a node of its own
                terminals.append(node_of(f"{label}_{pin}_open"))
        lines.append(f"X{spice_node(label)} {' '.join(terminals)} {cell}")
    lines.append(f".ends {name}")

    connected = {net for _, _, pins in instances for net in pins.values()}
    missing = [p for p in ports if p not in connected]
    if missing:
        raise NetlistError(f"ports {' '.join(missing)} reach no cell")
    return "\n".join(lines) + "\n", len(instances)


def rename_subcircuit(text, name):
    lines = text.splitlines()
    first = lines[0].split()
    lines[0] = " ".join([first[0], name, *first[2:]])
    lines[-1] = f".ends {name}"
    return "\n".join(lines) + "\n"


def cosim_wrapper(verilog, vvp, name=None, top=None, expect_ports=None, delays=None):
    """A d_cosim subcircuit around the compiled netlist, and the Verilog module that it loads.

    d_cosim sees one input vector and one output vector, because a simulator may reorder scalar ports.
    """
    module, ports, directions, _ = parse_verilog(verilog, top)
    if expect_ports is not None and ports != expect_ports:
        raise NetlistError(f"port order {' '.join(ports)} differs from {' '.join(expect_ports)}")
    if any(directions[p] == "inout" for p in ports):
        raise NetlistError("d_cosim cannot carry inout ports")
    if '"' in vvp or any(c.isspace() for c in vvp):
        raise NetlistError(f"sim_args path {vvp!r} may hold no quote or space")
    delays = {**COSIM_DELAYS, **(delays or {})}
    name = name or module
    inputs = [p for p in ports if directions[p] == "input"]
    outputs = [p for p in ports if directions[p] == "output"]

    # the first node of a d_cosim vector is the highest bit
    bits = {p: f"inputs[{len(inputs) - 1 - i}]" for i, p in enumerate(inputs)}
    bits |= {p: f"outputs[{len(outputs) - 1 - i}]" for i, p in enumerate(outputs)}
    connections = ",\n".join(f"        .{p}({bits[p]})" for p in ports)
    verilog_text = (
        "`timescale 1ns / 1ps\n\n"
        f"module {module}_cosim (\n"
        f"    input  wire [{len(inputs) - 1}:0] inputs,\n"
        f"    output wire [{len(outputs) - 1}:0] outputs\n"
        ");\n\n"
        f"    {module} core (\n{connections}\n    );\n\n"
        "endmodule\n"
    )

    node = {p: spice_node(p) for p in ports}
    logic = {p: f"{node[p]}_logic" for p in ports}
    spice_lines = [
        f".subckt {name} {' '.join(node[p] for p in ports)} VDDD VSS",
        f"A{name}_in [{' '.join(node[p] for p in inputs)}] [{' '.join(logic[p] for p in inputs)}] {name}_adc",
        f"A{name}_logic [{' '.join(logic[p] for p in inputs)}] [{' '.join(logic[p] for p in outputs)}] {name}_logic",
        f"A{name}_out [{' '.join(logic[p] for p in outputs)}] [{' '.join(node[p] for p in outputs)}] {name}_dac",
        f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={delays['input']} fall_delay={delays['input']}",
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" input_load={delays['load']} t_rise={delays['edge']} t_fall={delays['edge']}",
        f'.model {name}_logic d_cosim simulation="ivlng" delay={delays["logic"]} sim_args=["{vvp}"]',
        f".ends {name}",
    ]
    return "\n".join(spice_lines) + "\n", verilog_text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist from Yosys")
    parser.add_argument("--output", "-o", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE library of the standard cells")
    parser.add_argument("--cosim", metavar="VVP", help="write a d_cosim wrapper that loads this compiled netlist")
    parser.add_argument("--wrapper", help="where to write the Verilog module that d_cosim loads")
    parser.add_argument("--logic-delay", help="d_cosim output delay, with unit")
    parser.add_argument("--name", help="subcircuit name (default: the module name)")
    parser.add_argument("--top")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--ports", help="expected port order, separated by spaces")
    args = parser.parse_args(argv)
    if bool(args.cells) == bool(args.cosim) or args.wrapper and not args.cosim:
        parser.error("give either --cells or --cosim, and --wrapper only with --cosim")
    try:
        expect = args.ports.split() if args.ports else None
        if args.cells:
            text, count = convert(args.verilog, args.cells, args.power, args.ground, args.top, expect)
            if args.name:
                text = rename_subcircuit(text, args.name)
            summary = f"{count} cells"
        else:
            delays = {"logic": args.logic_delay} if args.logic_delay else None
            text, wrapper = cosim_wrapper(args.verilog, args.cosim, args.name, args.top, expect, delays)
            if args.wrapper:
                Path(args.wrapper).write_text(wrapper)
            summary = "d_cosim wrapper"
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"verilog_to_spice: {summary} written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
