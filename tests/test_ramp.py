import pytest

import ramp


def test_segments_split_the_ramp_evenly():
    parts = ramp.segment_parameters(-0.45, 0.45, 300, 2, 6)
    assert parts == [pytest.approx({"vstart": -0.45, "vstop": 0.0, "samples": 150, "first": 6}),
                     pytest.approx({"vstart": 0.0, "vstop": 0.45, "samples": 150, "first": 6})]
    with pytest.raises(ValueError, match="equal"):
        ramp.segment_parameters(-0.45, 0.45, 301, 2, 6)


def test_segment_parameters_come_last_and_probes_are_written(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vstart=-0.45\n.control\nrun\n.endc\n.end\n")
    probes = [("@m.x.a[vds]", "@m.x.a[vdsat]", False)]
    text = ramp.deck_text(deck, tmp_path, tmp_path, probes, {"vstart": 0.0, "samples": 150})
    lines = text.splitlines()
    assert lines[-2:] == [".param vstart=0 samples=150", ".end"]
    assert ".save @m.x.a[vds]" in lines
    assert "wrdata headroom.txt v(xdut.ckg) v(xdut.ckd) @m.x.a[vds] @m.x.a[vdsat]" in lines


def test_a_deck_without_control_or_end_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nv1 a 0 1\n.end\n")
    with pytest.raises(ValueError, match="control"):
        ramp.deck_text(deck, tmp_path, tmp_path, [], {})
    deck.write_text("title\n.control\nrun\n.endc\n")
    with pytest.raises(ValueError, match="end"):
        ramp.deck_text(deck, tmp_path, tmp_path, [], {})
