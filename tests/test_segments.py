import pytest

import segments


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
    text = segments.expand(deck, tmp_path, run)
    assert "title" not in text
    assert "r1 a b 1k" in text
    assert 'sim_args=["./cosim_model.vvp"]' in text
    assert (run / "cosim_model.vvp").resolve() == (tmp_path / "build" / "model.vvp").resolve()


def test_a_missing_include_or_model_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n")
    with pytest.raises(ValueError, match="missing"):
        segments.expand(deck, tmp_path, tmp_path)
    deck.write_text('title\n.model enc d_cosim(sim_args=["$ROOT/absent.vvp"])\n')
    with pytest.raises(ValueError, match="missing"):
        segments.expand(deck, tmp_path, tmp_path)


def test_parameters_come_last_and_override(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    lines = segments.deck_text("v1 a 0 1\n.end", "deck.sp", {"shift": 32, "samples": 32}).splitlines()
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert lines[-2:] == [".param shift=32 samples=32", ".end"]
    with pytest.raises(ValueError, match="end"):
        segments.deck_text("v1 a 0 1\n", "deck.sp", {})


def test_counts_split_only_into_equal_segments():
    assert segments.split(128, 4) == [32, 32, 32, 32]
    with pytest.raises(ValueError, match="equal"):
        segments.split(128, 3)
    with pytest.raises(ValueError, match="equal"):
        segments.split(128, 0)


def test_a_failing_run_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path), prepend=":")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ngrep -q bad run.sp && echo 'Error: unknown subckt'\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(RuntimeError, match=r"\(segment1: Error") as raised:
        segments.run(tmp_path, ["* ok\n.end\n", "* bad\n.end\n"])
    assert "segment0" not in str(raised.value)
    assert segments.run(tmp_path, ["* ok\n.end\n"]) == [tmp_path / "segment0"]


def test_places_are_made_once_and_in_order(tmp_path):
    made = segments.places(tmp_path, 3)
    assert made == [tmp_path / "segment0", tmp_path / "segment1", tmp_path / "segment2"]
    assert all(place.is_dir() for place in made)
    assert segments.places(tmp_path, 3) == made
