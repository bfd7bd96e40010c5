"""Headroom of every tail and current source: Vds - Vdsat at the end of each of its active phases, clock running."""
import re
from pathlib import Path

import numpy as np

import waves

BIAS_LINES = {"vbn_fold", "vbn_sfth", "vbn_pre", "vbn_lad", "vbp_tha"}
SWITCHED = {"lodex_sfth"}
# the bias block makes the lines: its diodes are saturated by construction and its boost cells are off once awake
MAKERS = {"lodex_bias"}
BOOST_GATES = {"boost", "boostb"}
BEFORE_EDGE = 50e-12
# a fine preamp works from the sfth hold (fall of the hold clock) to the fine latch edge (rise of the clock), so its
# tail is read at both ends of that phase and not while its sfth is still tracking
HELD_STAGES = {"fine"}


def _lines(path):
    text = Path(path).read_text()
    return [line for line in text.replace("\n+", " ").splitlines() if line.strip() and not line.lstrip().startswith("*")]


def current_sources(block_files):
    """{block: [(instance, model)]} of the kit MOSFETs whose gate is a bias line. A wake-boost copy, whose drain
    meets nothing but a switch gated by BOOST or BOOSTB, is left out: it carries no current once the converter is
    awake."""
    found = {}
    for path in block_files:
        block, candidates, boosted, uses = None, [], set(), {}
        for line in _lines(path) + [".ends"]:
            words = line.split("$")[0].split()
            if words[0].lower() in (".subckt", ".ends"):
                if block:
                    kept = [(name, model) for name, model, drain in candidates
                            if drain not in boosted or uses[drain] > 2]
                    if kept:
                        found.setdefault(block, []).extend(kept)
                block, candidates, boosted, uses = None, [], set(), {}
                if words[0].lower() == ".subckt" and words[1].lower() not in MAKERS:
                    block = words[1].lower()
            elif block and words[0][0] in "xX" and len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet", words[5]):
                drain, gate, source = (word.lower() for word in words[1:4])
                for net in (drain, gate, source):
                    uses[net] = uses.get(net, 0) + 1
                if gate in BOOST_GATES:
                    boosted.update({drain, source} - BIAS_LINES)
                elif gate in BIAS_LINES:
                    candidates.append((words[0].lower(), words[5].lower(), drain))
    if not found:
        raise ValueError("no current source found in the block netlists")
    return found


def instances(top_file):
    """[(instance, block)] of the top level's subcircuit instances."""
    placed = []
    for line in _lines(top_file):
        words = line.split()
        if words[0][0] in "xX":
            placed.append((words[0].lower(), words[-1].lower()))
    return placed


def probes(top_file, block_files, top_instance="xdut"):
    """[(vds vector, vdsat vector, switched)] for every current source of the converter."""
    sources = current_sources(block_files)
    found = []
    for instance, block in instances(top_file):
        for device, model in sources.get(block, []):
            path = f"@m.{top_instance}.{instance}.{device}.m{model}"
            found.append((f"{path}[vds]", f"{path}[vdsat]", block in SWITCHED))
    if not found:
        raise ValueError("the top level places none of the blocks with current sources")
    return found


def margin(columns, probe_list, clock, threshold, start, end, hold_clock=None, held=False):
    """Least |Vds| - |Vdsat| in volts, and the vector where it occurs. Always-on sources are read just before each clock
    edge; switched ones only just before the falling edge of hold_clock (the clock itself unless given), which ends
    their active (track) phase. With held set, always-on sources are read just before each falling edge of hold_clock
    and each rising edge of the clock instead, the phase in which they work on a held sample."""
    time = columns["time"]

    def edges(name, find):
        if name not in columns:
            raise ValueError(f"the record has no column for {name}")
        found = find(time, columns[name], threshold) - BEFORE_EDGE
        return found[(found >= start) & (found <= end)]

    falling = edges(clock, waves.falling_edges)
    if falling.size == 0:
        raise ValueError("no clock edge lies inside the measured window")
    rising = edges(clock, waves.rising_edges)
    holding = falling if hold_clock is None else edges(hold_clock, waves.falling_edges)
    if holding.size == 0:
        raise ValueError(f"no falling edge of {hold_clock} lies inside the measured window")
    always = np.sort(np.concatenate([holding if held else falling, rising]))
    worst, where = np.inf, None
    for vds, vdsat, switched in probe_list:
        if vds not in columns or vdsat not in columns:
            raise ValueError(f"the record has no column for {vds} or {vdsat}")
        instants = holding if switched else always
        values = np.abs(waves.sample(time, columns[vds], instants)) - np.abs(waves.sample(time, columns[vdsat], instants))
        if values.min() < worst:
            worst, where = float(values.min()), vds
    return worst, where


def stage(vector, top_instance="xdut"):
    """The stage of a probe, from its top-level instance with the copy number dropped (xfine07 gives fine)."""
    match = re.match(rf"@m\.{top_instance}\.x([a-z]+?)\d*\.", vector)
    if not match:
        raise ValueError(f"{vector} is not a probe of a top-level instance")
    return match[1]


def stage_margins(columns, probe_list, clock, threshold, start, end, hold_clock=None):
    """{stage: (least margin, vector)} for every stage that has a probe."""
    groups = {}
    for probe in probe_list:
        groups.setdefault(stage(probe[0]), []).append(probe)
    return {name: margin(columns, group, clock, threshold, start, end, hold_clock, held=name in HELD_STAGES)
            for name, group in groups.items()}

