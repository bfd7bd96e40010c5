import pytest

import ramp


def test_includes_are_read_in_and_root_replaced(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "model.vvp").write_text("")
    (tmp_path / "build" / "cosim.spice").write_text('.model enc d_cosim(simulation="ivlng" sim_args=["$ROOT/build/model.vvp"])\n')
    (tmp_path / "benches" / "part.spice").write_text("r1 a b 1k\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include part.spice\n.include $ROOT/build/cosim.spice\nv1 a 0 1\n")
    run = tmp_path / "run"
    run.mkdir()
    text = ramp.expand(deck, tmp_path, run)
    assert "title" not in text
    assert "r1 a b 1k" in text
    assert 'sim_args=["./cosim_model.vvp"]' in text
    assert (run / "cosim_model.vvp").resolve() == (tmp_path / "build" / "model.vvp").resolve()


def test_a_missing_include_or_model_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n")
    with pytest.raises(ValueError, match="missing"):
        ramp.expand(deck, tmp_path, tmp_path)
    deck.write_text('title\n.model enc d_cosim(sim_args=["$ROOT/absent.vvp"])\n')
    with pytest.raises(ValueError, match="missing"):
        ramp.expand(deck, tmp_path, tmp_path)


def test_segments_split_the_ramp_evenly():
    parts = ramp.segment_parameters(-0.45, 0.45, 300, 2)
    assert parts == [pytest.approx({"vstart": -0.45, "vstop": 0.0, "samples": 150}),
                     pytest.approx({"vstart": 0.0, "vstop": 0.45, "samples": 150})]
    with pytest.raises(ValueError, match="equal"):
        ramp.segment_parameters(-0.45, 0.45, 301, 2)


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
    assert "wrdata headroom.txt v(xdut.ckg) @m.x.a[vds] @m.x.a[vdsat]" in lines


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
