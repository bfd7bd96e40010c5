import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "lodex.spice"
DECK = ROOT / "benches" / "leakage.sp"
METERED = re.compile(r"\bVDDA_\w+\b")


def top_level(path):
    """Lines of the lodex subcircuit in a file, continuations joined and comments dropped."""
    lines = []
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt lodex "):
            inside = True
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path.name}: continuation before the first line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
        if line.lower().startswith(".ends"):
            return [" ".join(line.split()) for line in lines]
    raise ValueError(f"{path.name}: no complete lodex subcircuit")


def split_ammeters(lines):
    """Ammeters from VDDA to a block rail, and the other lines with every rail named VDDA again."""
    ammeters = {}
    others = []
    for line in lines:
        fields = line.split()
        if fields[0].lower().startswith("v") and len(fields) == 4 and fields[1] == "VDDA":
            if not METERED.fullmatch(fields[2]) or fields[3] != "0":
                raise ValueError(f"not an ammeter onto a block rail: {line}")
            ammeters[fields[2]] = fields[0]
        else:
            others.append(METERED.sub("VDDA", line))
    return ammeters, others


def test_deck_is_the_top_level_with_ammeters():
    ammeters, others = split_ammeters(top_level(DECK))
    assert others == top_level(TOP)
    assert len(ammeters) == 6


def test_every_block_draws_through_an_ammeter():
    ammeters, _ = split_ammeters(top_level(DECK))
    for line in top_level(DECK):
        fields = line.split()
        if fields[0].lower().startswith("x"):
            assert "VDDA" not in fields, f"block on the unmetered rail: {line}"
            assert all(rail in ammeters for rail in METERED.findall(line)), line


def test_rails_are_renamed_back(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "title\n.subckt lodex A VDDA VSS\nvmone VDDA VDDA_ONE 0\n"
        "xone A VDDA_ONE VSS one\n+ extra\n.ends lodex\n"
    )
    ammeters, others = split_ammeters(top_level(deck))
    assert ammeters == {"VDDA_ONE": "vmone"}
    assert others == [".subckt lodex A VDDA VSS", "xone A VDDA VSS one extra", ".ends lodex"]


def test_a_changed_instance_is_caught(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace("xsfth03 F03P F03N", "xsfth03 F03N F03P"))
    _, others = split_ammeters(top_level(deck))
    assert others != top_level(TOP)


def test_unfinished_or_garbled_decks_fail(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt lodex A VDDA VSS\nxone A VDDA VSS one\n")
    with pytest.raises(ValueError, match="no complete"):
        top_level(deck)
    deck.write_text("title\n.subckt lodex A VDDA VSS\nvmone VDDA VDDA_ONE 1\n.ends lodex\n")
    with pytest.raises(ValueError, match="not an ammeter"):
        split_ammeters(top_level(deck))
