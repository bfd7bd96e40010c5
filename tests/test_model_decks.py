import numpy as np
import pytest

import decks
import ramp
import static
import synthetic
from folding import rises_at, signal_of

LSB = 0.0125


def test_body_drops_cell_netlists_and_writes_other_includes_in_place(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "lodex_ladder.spice").write_text(".subckt lodex_ladder a b\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "clock.spice").write_text(".param tper=5n\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include ../spice/lodex_ladder.spice\n.include clock.spice\nv1 a 0 1\n.end\n")
    text = decks.body(deck, tmp_path, tmp_path / "spice")
    assert "lodex_ladder" not in text
    assert ".param tper=5n" in text and "v1 a 0 1" in text and "title" not in text


def test_body_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(ValueError):
        decks.body(deck, tmp_path, tmp_path / "spice")


def test_deck_text_puts_parameters_last_and_nominal_after_the_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vcm=0.4\n.end\n")
    text = decks.deck_text(deck, tmp_path, nominal=True, parameters={"vcm": 0.375})
    lines = text.splitlines()
    assert lines.index('.include "/h.spice"') < lines.index(decks.NOMINAL) < lines.index('.include "/n.spice"')
    assert lines.index(".param vcm=0.375") == lines.index(".end") - 1
    deck.write_text("title\n.param vcm=0.4\n")
    with pytest.raises(ValueError):
        decks.deck_text(deck, tmp_path, parameters={"vcm": 0.375})


def test_figures_take_the_last_value_and_fail_when_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("err_pair39_mv = -1.5e+01\nnoise\nerr_top_mv = 2\nerr_top_mv = -3.25e+00\n")
    assert decks.figures(log, ["err_pair39_mv", "err_top_mv"]) == {"err_pair39_mv": -15.0, "err_top_mv": -3.25}
    with pytest.raises(ValueError):
        decks.figures(log, ["err_pair0_mv"])
    with pytest.raises(ValueError):
        decks.figures(tmp_path / "none.log", ["err_top_mv"])


def folding_record(path, shift=0.0):
    """Sixteen sinusoidal folding signals of an ideal converter, the one that makes edge 20 moved by `shift`."""
    x = np.linspace(-0.45, 0.45, 9001)
    columns = {"time": np.linspace(0, 1e-6, x.size), "vin": x}
    for signal in range(16):
        first = (signal - 7) % 16
        moved = shift if signal == signal_of(20) else 0.0
        sign = 1.0 if rises_at(first) else -1.0
        columns[f"f{signal:02d}"] = sign * 0.1 * np.sin(np.pi * (x - moved - (first - 32) * LSB) / (16 * LSB))
    synthetic.write(path, columns)


def test_static_edges_and_slopes(tmp_path):
    folding_record(tmp_path / "folding.txt", shift=1e-3)
    edges, slopes = static.edges(tmp_path)
    assert edges[20] == pytest.approx((20 - 32) * LSB + 1e-3, abs=2e-5)
    assert edges[4] == pytest.approx((4 - 32) * LSB + 1e-3, abs=2e-5)
    assert edges[19] == pytest.approx((19 - 32) * LSB, abs=2e-5)
    steepness = 0.1 * np.pi / (16 * LSB)
    assert slopes[1] == pytest.approx(steepness, rel=1e-2)
    assert slopes[17] == pytest.approx(-steepness, rel=1e-2)
    with pytest.raises(ValueError):
        static.edges(tmp_path, record="missing.txt")


def test_agreement_counts_differing_samples_and_the_largest_step():
    transistor = np.array([3, 4, 5, 6, 7, 8, 9, 10])
    model = np.array([3, 4, 6, 6, 7, 8, 7, 10])
    assert ramp.agreement(transistor, model) == {"model_differ_pct": 25.0, "model_max_diff_lsb": 2}
    assert ramp.agreement(model, transistor) == {"model_differ_pct": 25.0, "model_max_diff_lsb": 2}
    with pytest.raises(ValueError):
        ramp.agreement(transistor, model[:-1])
