import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import folder_mismatch  # noqa: E402

CELLS = folder_mismatch.CELLS
STRIPES = folder_mismatch.STRIPES
GAIN = 0.8
CROSSING = 12.8e-3
LOAD = 12e3
OWN_TAIL = 72e-6
STEERED_TAIL = 77e-6
STRIPE = 100e-6
# alternating +1, -1 over the cells
SIGNS = np.where(np.arange(CELLS) % 2, -1.0, 1.0)


def record(tmp_path, pair=None, steered=None, gm=None, own=None, tails=None, stripes=None, drop=None, edit=None):
    """A ramp on which cell k crosses at vg = pair[k] + steered[k] / gm[k], with steered[k] the current of the
    tails on FP less those on FN, and every current flat but the pair's."""
    pair = np.zeros(CELLS) if pair is None else pair
    steered = np.zeros(CELLS) if steered is None else steered
    gm = np.full(CELLS, 0.8e-3) if gm is None else gm
    own = np.full(CELLS, OWN_TAIL) if own is None else own
    tails = np.full((CELLS, 4), STEERED_TAIL) if tails is None else tails
    stripes = np.full(STRIPES, STRIPE) if stripes is None else stripes

    source = np.linspace(-0.06, 0.09, 151)
    gate = GAIN * (source - CROSSING)
    columns = {"time": np.linspace(0.1e-6, 3.1e-6, source.size), "vin": source, "vg": gate}
    for cell in range(CELLS):
        name = f"{cell:02d}"
        # split the steered difference over the four tails around their common value
        currents = tails[cell] + np.array([1, 1, -1, -1]) * steered[cell] / 4
        difference = gm[cell] * (gate - pair[cell])
        side_a = own[cell] / 2 + difference / 2
        side_b = own[cell] / 2 - difference / 2
        flat = np.ones(source.size)
        columns[f"out{name}"] = LOAD * ((side_a + currents[2] + currents[3]) - (side_b + currents[0] + currents[1]))
        columns[f"ia{name}"] = side_a
        columns[f"ib{name}"] = side_b
        for index, prefix in enumerate(folder_mismatch.STEERED):
            columns[f"{prefix}{name}"] = currents[index] * flat
    for stripe in range(STRIPES):
        columns[f"is{stripe:03d}"] = np.full(source.size, stripes[stripe])
    if edit:
        edit(columns)
    if drop:
        del columns[drop]
    synthetic.write(tmp_path / folder_mismatch.RECORD, columns)
    return folder_mismatch.parameters(tmp_path)


def test_nominal_cells_read_no_spread(tmp_path):
    values = record(tmp_path)
    assert values["pair_sigma_v"] == pytest.approx(0, abs=1e-9)
    assert values["offset_mean_v"] == pytest.approx(0, abs=1e-9)
    assert values["tail_sigma"] == pytest.approx(0, abs=1e-9)
    assert values["stripe_sigma"] == pytest.approx(0, abs=1e-12)
    assert values["tail_current_a"] == pytest.approx(OWN_TAIL, rel=1e-6)
    assert values["steered_current_a"] == pytest.approx(STEERED_TAIL, rel=1e-6)
    assert values["pair_gm_s"] == pytest.approx(0.8e-3, rel=1e-6)
    assert values["tap_gain"] == pytest.approx(GAIN, rel=1e-9)
    assert values["stripe_current_a"] == pytest.approx(STRIPE, rel=1e-9)
    assert (values["cells"], values["stripes"]) == (CELLS, STRIPES)


def test_pair_and_steered_parts_are_split(tmp_path):
    pair = 2e-3 * SIGNS
    # the steered part is half the pair part in every cell, so a wrong sign gives 0.5 or 1.5 times the spread
    steered = 0.8e-3 * 0.5 * pair
    values = record(tmp_path, pair=pair, steered=steered)
    spread = np.sqrt(CELLS / (CELLS - 1))
    assert values["pair_sigma_v"] == pytest.approx(2e-3 * spread, rel=1e-4)
    assert values["steered_sigma_v"] == pytest.approx(1e-3 * spread, rel=1e-4)
    assert values["offset_sigma_v"] == pytest.approx(3e-3 * spread, rel=1e-4)
    assert values["input_sigma_v"] == pytest.approx(3e-3 * spread / GAIN, rel=1e-4)


def test_more_current_in_the_fp_tails_moves_the_crossing_up(tmp_path):
    values = record(tmp_path, steered=np.full(CELLS, 1.6e-6))
    assert values["offset_mean_v"] == pytest.approx(2e-3, rel=1e-4)
    assert values["pair_sigma_v"] == pytest.approx(0, abs=1e-9)


def test_gm_is_read_at_each_crossing(tmp_path):
    gm = 0.8e-3 + 0.2e-3 * SIGNS
    steered = np.full(CELLS, 1.6e-6)
    values = record(tmp_path, gm=gm, steered=steered)
    assert values["pair_gm_s"] == pytest.approx(0.8e-3, rel=1e-6)
    parts = steered / gm
    assert values["offset_mean_v"] == pytest.approx(parts.mean(), rel=1e-4)
    assert values["steered_sigma_v"] == pytest.approx(np.std(parts, ddof=1), rel=1e-4)


def test_tail_spread_is_taken_over_each_group_mean(tmp_path):
    own = OWN_TAIL * (1 + 0.01 * SIGNS)
    tails = STEERED_TAIL * (1 + 0.01 * np.resize(SIGNS, (CELLS, 4)))
    values = record(tmp_path, own=own, tails=tails)
    assert values["tail_sigma"] == pytest.approx(0.01 * np.sqrt(200 / 199), rel=1e-4)
    assert values["tail_current_a"] == pytest.approx(OWN_TAIL, rel=1e-6)


def test_stripe_spread(tmp_path):
    stripes = STRIPE * (1 + 0.02 * np.where(np.arange(STRIPES) % 2, -1.0, 1.0))
    values = record(tmp_path, stripes=stripes)
    assert values["stripe_sigma"] == pytest.approx(0.02 * np.sqrt(STRIPES / (STRIPES - 1)), rel=1e-6)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        folder_mismatch.parameters(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / folder_mismatch.RECORD
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unreadable"):
        folder_mismatch.parameters(tmp_path)


@pytest.mark.parametrize("name", ["vg", "vin", "out07", "ib12", "in2_39", "ip1_00"])
def test_a_missing_column_fails(tmp_path, name):
    with pytest.raises(ValueError, match=name):
        record(tmp_path, drop=name)


def test_a_missing_stripe_fails(tmp_path):
    with pytest.raises(ValueError, match="stripes"):
        record(tmp_path, drop="is099")


def test_a_cell_that_never_crosses_fails(tmp_path):
    def lift(columns):
        columns["out05"] = np.abs(columns["out05"]) + 1e-3
    with pytest.raises(ValueError, match="cell 5: .* 0 times"):
        record(tmp_path, edit=lift)


def test_a_cell_that_crosses_twice_fails(tmp_path):
    def fold(columns):
        columns["out05"] = np.abs(columns["out05"]) - 0.05
    with pytest.raises(ValueError, match="cell 5: .* 2 times"):
        record(tmp_path, edit=fold)


def test_a_falling_crossing_fails(tmp_path):
    def turn(columns):
        columns["out05"] = -columns["out05"]
    with pytest.raises(ValueError, match="cell 5: .* falls"):
        record(tmp_path, edit=turn)


def test_a_ramp_that_turns_back_fails(tmp_path):
    def turn(columns):
        columns["vin"][80] = columns["vin"][78]
    with pytest.raises(ValueError, match="rise"):
        record(tmp_path, edit=turn)


def test_gates_that_stall_at_a_crossing_fail(tmp_path):
    def stall(columns):
        columns["vg"][73] = columns["vg"][72]
    with pytest.raises(ValueError, match="gates do not rise"):
        record(tmp_path, edit=stall)
