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
