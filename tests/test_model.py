import numpy as np
import pytest

import converter
from converter import LSB

IDEAL = (np.arange(65) - 32) * LSB


def ideal_corner(**changes):
    settings = {"static_edges": IDEAL, "fold_slopes": np.ones(65)} | changes
    return converter.Corner(**settings)


def ideal_codes(inputs):
    return np.clip(np.floor(np.asarray(inputs) / LSB) + 32, 0, 63).astype(int)


def sweep():
    # levels between the edges, so that no sample sits on a threshold
    return (np.arange(-36, 36) + 0.5) * LSB


def test_ideal_converter_gives_every_code_and_clamps():
    inputs = np.concatenate(([-0.45, -0.401], sweep(), [0.401, 0.45]))
    corner = ideal_corner()
    levels, coarse = converter.edges(corner, converter.nominal_draw())
    codes, over = converter.decode(*converter.comparator_bits(levels, coarse, inputs))
    assert np.array_equal(codes, ideal_codes(inputs))
    assert np.array_equal(over, (np.abs(inputs) > 0.4).astype(int))


def test_ideal_converter_reads_the_ideal_sndr():
    codes = converter.convert(ideal_corner(), converter.nominal_draw(), converter.sine_record(1024, 101, phase=0.3))
    # 6.02 * 6 + 1.76 - 0.5 = 37.38 dB, within the spread of one coherent record
    assert 36.9 < converter.sndr_db(codes, 101) < 37.9


def test_comparator_offset_moves_its_edges_by_offset_over_slope():
    slopes = np.where(np.arange(65) % 2 == 0, 2.0, -4.0)
    corner = ideal_corner(fold_slopes=slopes, cmp_mean_fold=2e-3)
    levels, _ = converter.edges(corner, converter.nominal_draw())
    inside = {edge: level for edge, level in zip(converter.EDGES, levels)}
    # edge 1 is comparator C00, read straight, on a falling signal; edge 2 is C01 on a rising one
    assert inside[1] - IDEAL[1] == pytest.approx(2e-3 / -4.0)
    assert inside[2] - IDEAL[2] == pytest.approx(2e-3 / 2.0)
    # edge 9 is C08, read crossed
    assert inside[9] - IDEAL[9] == pytest.approx(-2e-3 / -4.0)


def test_one_comparator_offset_moves_exactly_its_transitions():
    draw = converter.nominal_draw()
    draw.fine_offsets[3] = 3e-3
    corner = ideal_corner()
    inputs = np.arange(-0.4, 0.4, 0.25e-3) + 0.125e-3
    moved = converter.convert(corner, draw, inputs)
    plain = converter.convert(corner, converter.nominal_draw(), inputs)
    changed = inputs[moved != plain]
    # C03 switches at edges 4, 20, 36 and 52, each 3 mV later with slope +1
    for edge in (4, 20, 36, 52):
        low, high = IDEAL[edge], IDEAL[edge] + 3e-3
        assert np.count_nonzero((changed > low) & (changed < high)) == 12
    assert changed.size == 48


def test_pair_offset_is_referred_through_the_front_gain_and_shared_by_interpolated_edges():
    draw = converter.nominal_draw()
    draw.pair_offsets_gate[20] = 1e-3
    levels, _ = converter.edges(ideal_corner(tap_gain=0.5), draw)
    shift = dict(zip(converter.EDGES, levels - converter.nominal_edges(ideal_corner())))
    assert converter.edge_of_pair(20) == 33
    assert shift[33] == pytest.approx(2e-3)
    assert shift[32] == pytest.approx(1e-3)
    assert shift[34] == pytest.approx(1e-3)
    assert shift[31] == pytest.approx(0) and shift[35] == pytest.approx(0)


def test_edges_out_of_order_are_kept():
    static = IDEAL.copy()
    static[33], static[35] = IDEAL[34], IDEAL[34]
    codes = converter.convert(ideal_corner(static_edges=static), converter.nominal_draw(), sweep())
    assert not np.any(np.isin([33, 34], codes))
    assert np.count_nonzero(codes == 32) == 2 and np.count_nonzero(codes == 35) == 2


def test_pairs_of_edges():
    assert converter.pairs_of_edge(-7) == (0,)
    assert converter.pairs_of_edge(0) == (3, 4)
    assert converter.pairs_of_edge(1) == (4,)
    assert converter.pairs_of_edge(64) == (35, 36)
    assert converter.pairs_of_edge(71) == (39,)


def test_steered_tails_cancel_in_pairs_and_follow_the_folder():
    for pair in range(converter.PAIRS):
        signs = converter.steering_signs(pair)
        assert len(signs) == 4 and sum(signs.values()) == 0
        assert all(other % 8 == pair % 8 for other in signs)
    # pair 4 is the first of folder 4: its neighbours alternate outputs and all sit above it
    assert converter.steering_signs(4) == {12: -1, 20: 1, 28: -1, 36: 1}


def test_tail_error_shifts_by_overdrive_times_the_signed_current_error():
    draw = converter.nominal_draw()
    draw.tails[12] = 0.01
    shifts = converter.tail_shifts_gate(draw, overdrive=0.1)
    assert shifts[4] == pytest.approx(-1e-3)
    assert shifts[20] == pytest.approx(converter.steering_signs(20)[12] * 1e-3)
    assert shifts[12] == 0
    assert shifts[5] == 0


def test_ladder_segment_error_moves_the_pairs_below_it():
    draw = converter.nominal_draw()
    draw.segments_p[10] = 0.02
    shifts = converter.ladder_shifts_gate(draw, segment_drop_gate=0.01)
    assert shifts[10] == 0
    assert shifts[11] == pytest.approx(2e-4)
    assert shifts[39] == pytest.approx(2e-4)
    draw = converter.nominal_draw()
    draw.segments_n[10] = 0.02
    shifts = converter.ladder_shifts_gate(draw, segment_drop_gate=0.01)
    # pair k reads N(39-k), below segment 10 of the N string when 39-k > 10
    assert shifts[28] == pytest.approx(-2e-4)
    assert shifts[29] == 0


def test_equations_of_the_cascaded_folding_paper():
    # 10 bits, 40 taps, 1% spread: just under 0.8 LSB
    assert converter.ladder_inl_peak(0.01, bits=10, taps=40) == pytest.approx(512 * np.sqrt(39) / 40 * 0.01)
    # bipolar case: 2 V_T of overdrive, 25 mV taps, 32 times interpolation, 5 times folding, 1% spread
    thermal = 0.026
    peak = converter.tail_inl_peak(0.01, 2 * thermal, 0.025, interpolation=32, folding=5)
    assert peak == pytest.approx(32 * thermal / 0.025 * 2 * 0.01)


def test_drawn_tails_match_equation_two_in_spread():
    corner = ideal_corner(tail_sigma=0.01, overdrive=0.1)
    generator = np.random.default_rng(5)
    shifts = np.concatenate([converter.tail_shifts_gate(converter.random_draw(corner, generator), 0.1)
                             for _ in range(200)])
    assert np.std(shifts) == pytest.approx(0.1 * 2 * 0.01, rel=0.1)


def test_ladder_residue_follows_the_step_and_grows_to_the_ends():
    corner = ideal_corner(settle_end=-0.1, settle_top=-0.04)
    end = 39 * LSB
    seen = converter.settled_inputs(corner, np.array([-end, end, 0.0, 0.1]))
    assert seen[0] == pytest.approx(-end)
    # pair 39 reads the far tap of one string and the top of the other: the end pair's whole share
    assert seen[1] == pytest.approx(end - 0.1 * 2 * end)
    # at mid-scale the pair reads two mid taps: tops 2 x 0.02 and half the far-tap excess
    middle_share = 0.04 + (0.08 - 0.02) * 0.5
    assert seen[2] == pytest.approx(0.0 + middle_share * end)
    assert converter.settled_inputs(ideal_corner(), np.array([0.1, 0.3]))[1] == 0.3


def test_worst_is_the_lowest_in_either_order():
    assert converter.worst_and_median([35.0, 33.0, 34.0])[0] == 33.0
    assert converter.worst_and_median([33.0, 35.0, 34.0])[0] == 33.0
    assert converter.worst_and_median([34.0, 35.0, 33.0]) == (33.0, 34.0)
    with pytest.raises(ValueError):
        converter.worst_and_median([])
    with pytest.raises(ValueError):
        converter.worst_and_median([34.0, float("nan")])


def test_mismatch_costs_sndr():
    corner = ideal_corner(pair_sigma_gate=5e-3, tap_gain=0.85, tail_sigma=0.006, overdrive=0.09)
    worst, median = converter.worst_sndr(corner, 20, 1024, 101, seed=3)
    assert worst < median < 37.0


@pytest.mark.parametrize("changes", [
    {"static_edges": IDEAL[:-1]},
    {"static_edges": np.where(np.arange(65) == 7, np.nan, IDEAL)},
    {"static_edges": IDEAL[::-1]},
    {"fold_slopes": np.zeros(65)},
    {"pair_sigma_gate": -1e-3},
    {"noise": float("nan")},
    {"tap_gain": 0.0},
    {"settle_end": float("inf")},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        ideal_corner(**changes)


def test_interpolation_ring_spreads_a_pair_offset_by_its_kernel():
    kernel = np.zeros(2 * converter.SPREAD + 1)
    kernel[converter.SPREAD - 2:converter.SPREAD + 3] = [0.1, 0.3, 0.6, 0.4, 0.2]
    draw = converter.nominal_draw()
    draw.pair_offsets_gate[20] = 1e-3
    corner = ideal_corner(kernel=kernel)
    levels, _ = converter.edges(corner, draw)
    shift = dict(zip(converter.EDGES, levels - converter.nominal_edges(corner)))
    assert [shift[edge] for edge in range(30, 37)] == pytest.approx([0, 1e-4, 3e-4, 6e-4, 4e-4, 2e-4, 0])
    with pytest.raises(ValueError):
        ideal_corner(kernel=kernel[:-1])


def test_term_sigmas_follow_each_term_alone():
    corner = ideal_corner(cmp_sigma_fold=2e-3, fold_slopes=np.full(65, 2.0), pair_sigma_gate=4e-3, tap_gain=0.5)
    sigmas = converter.term_sigmas(corner, 200, seed=9)
    assert sigmas["comparator"] == pytest.approx(1e-3, rel=0.1)
    # odd edges move by the pair's offset over the gain, interpolated ones by the mean of two pairs
    assert sigmas["pair"] == pytest.approx(8e-3 * np.sqrt((1 + 0.5) / 2), rel=0.1)
    assert sigmas["tail"] == 0 and sigmas["ladder"] == 0


def test_static_error_is_the_rms_distance_from_the_line():
    static = IDEAL.copy()
    static[1:-1] += np.where(np.arange(1, 64) % 2 == 0, 1e-3, -1e-3)
    assert converter.static_error(ideal_corner(static_edges=static)) == pytest.approx(1e-3, rel=0.05)
    assert converter.static_error(ideal_corner()) == pytest.approx(0, abs=1e-12)
