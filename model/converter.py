"""Errors and noise of the Lodex converter: code edges from the ladder, the folders, the comparators and the
front end, and the codes that a drawn converter gives for a record of input samples.

Voltages are differential and referred to the converter input unless a name says otherwise (``_gate``, at the
folder pair gates; ``_fold``, at the folder outputs).
"""
from dataclasses import dataclass, replace

import numpy as np

BITS = 6
LEVELS = 2 ** BITS
FULL_SCALE = 0.8
LSB = FULL_SCALE / LEVELS
SEGMENTS = 39
PAIRS = SEGMENTS + 1
FOLDERS = 8
FOLDING = PAIRS // FOLDERS
INTERPOLATION = 2
STRIPES = 20
FINE = 16
COARSE_PAIRS = (8, 16, 23, 31)

# code edges run from -7 (pair 0) to 71 (pair 39); edges 0 to 64 bound the codes
FIRST_EDGE = -7
LAST_EDGE = 71
EDGES = np.arange(FIRST_EDGE, LAST_EDGE + 1)


def edge_of_pair(pair):
    """Code edge at pair k's zero crossing, (2k - 39) LSB from mid-scale."""
    return 2 * np.asarray(pair) - SEGMENTS + LEVELS // 2


def pairs_of_edge(edge):
    """The pair whose crossing is an odd edge, or the two pairs that an even (interpolated) edge lies between."""
    offset = edge - LEVELS // 2 + SEGMENTS
    if offset % 2 == 0:
        return (offset // 2,)
    return ((offset - 1) // 2, (offset + 1) // 2)


def folder_of_pair(pair):
    return pair % FOLDERS


def steering_signs(pair):
    """Sign with which each other tail of pair k's folder moves k's crossing, as {pair: +1 or -1}.

    The outputs are cross-connected, so a neighbour at an odd distance drains its on device into the other
    output than one at an even distance, and neighbours below the crossing are steered to their P device and
    those above to their N device. +1 marks a tail that sinks from the output into which the N device of
    pair k drains.
    """
    position = pair // FOLDERS
    signs = {}
    for other in range(FOLDING):
        if other == position:
            continue
        distance_odd = (other - position) % 2 == 1
        below = other < position
        signs[folder_of_pair(pair) + FOLDERS * other] = 1 if below == distance_odd else -1
    return signs


def ladder_inl_peak(sigma_segment, bits=BITS, taps=PAIRS):
    """Peak INL in LSB from the spread of the ladder's segments, equation (1) of the cascaded-folding paper."""
    return 2 ** (bits - 1) * np.sqrt(taps - 1) / taps * sigma_segment


def tail_inl_peak(sigma_tail, overdrive, tap_voltage, interpolation=INTERPOLATION, folding=FOLDING):
    """Peak INL in LSB from the spread of the folder tails, equation (2) of the cascaded-folding paper, with half
    the pair's effective overdrive (tail current over transconductance) in place of the thermal voltage: a bipolar
    pair has a transconductance of I over 2 V_T, and a MOS pair one of I over its overdrive."""
    return interpolation * (overdrive / 2) / tap_voltage * np.sqrt(folding - 1) * sigma_tail


# an offset at one pair's gates moves the code edges up to this many edges away, through the interpolation ring
SPREAD = 12


def plain_kernel(tap_gain):
    """How a gate offset of one pair moves the edges around its own, in input volts per gate volt, for
    interpolation without averaging: its own edge by 1/G and the two interpolated edges beside it by half that."""
    kernel = np.zeros(2 * SPREAD + 1)
    kernel[SPREAD] = 1 / tap_gain
    kernel[SPREAD - 1] = kernel[SPREAD + 1] = 0.5 / tap_gain
    return kernel


@dataclass
class Corner:
    """What the block decks give at one corner.

    static_edges: input levels of code edges 0 to 64 on the nominal extracted array (NaN where a deck found none);
    fold_slopes: dF/dx of the folding signal at each of those edges, V/V, with its sign;
    tap_gain: front-end gain from the input to a pair's gates;
    overdrive: folder tail current over the pair's transconductance at balance, V;
    pair_sigma_gate, cmp_sigma_fold, cmp_mean_fold: offsets of a pair with its loads and of an sfth and comparator;
    tail_sigma, segment_sigma: sigma I/I of a folder tail and sigma R/R of a ladder segment;
    noise: rms input-referred noise (an estimate from .noise);
    settle_end, settle_top: error of the end pair and of the tops as a share of a full-scale step at the instant
    the sfth holds (the fall of CKD), signed (negative is short of the new level).
    """
    static_edges: np.ndarray
    fold_slopes: np.ndarray
    tap_gain: float = 1.0
    overdrive: float = 0.0
    pair_sigma_gate: float = 0.0
    tail_sigma: float = 0.0
    segment_sigma: float = 0.0
    cmp_sigma_fold: float = 0.0
    cmp_mean_fold: float = 0.0
    noise: float = 0.0
    settle_end: float = 0.0
    settle_top: float = 0.0
    kernel: np.ndarray = None

    def __post_init__(self):
        self.static_edges = np.asarray(self.static_edges, dtype=float)
        self.fold_slopes = np.asarray(self.fold_slopes, dtype=float)
        if self.static_edges.shape != (LEVELS + 1,) or self.fold_slopes.shape != (LEVELS + 1,):
            raise ValueError(f"a corner needs {LEVELS + 1} static edges and slopes")
        if not np.all(np.isfinite(self.fold_slopes)) or np.any(self.fold_slopes == 0):
            raise ValueError("every folding signal must cross its edge with a slope")
        if not np.all(np.isfinite(self.static_edges)):
            raise ValueError("the static code edges must all be there")
        if edge_line(self.static_edges)[0] <= 0:
            raise ValueError("the static code edges must rise with the edge number")
        for name in ("tap_gain", "overdrive", "pair_sigma_gate", "tail_sigma", "segment_sigma", "cmp_sigma_fold",
                     "noise"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} = {value} is not a finite, non-negative figure")
        if self.tap_gain <= 0:
            raise ValueError("the front end's gain must be positive")
        for name in ("cmp_mean_fold", "settle_end", "settle_top"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")
        if self.kernel is None:
            self.kernel = plain_kernel(self.tap_gain)
        self.kernel = np.asarray(self.kernel, dtype=float)
        if self.kernel.shape != (2 * SPREAD + 1,) or not np.all(np.isfinite(self.kernel)):
            raise ValueError(f"the spreading kernel needs {2 * SPREAD + 1} finite values")


def edge_line(static_edges):
    """Straight line through the static edges, as (slope per edge, level of edge 0)."""
    edges = np.arange(LEVELS + 1)
    slope, intercept = np.polyfit(edges, static_edges, 1)
    return slope, intercept


def nominal_edges(corner):
    """Every edge from -7 to 71: the static edges inside full scale, and the fitted line beyond it."""
    slope, intercept = edge_line(corner.static_edges)
    levels = intercept + slope * EDGES
    inside = (EDGES >= 0) & (EDGES <= LEVELS)
    levels[inside] = corner.static_edges
    return levels


def comparator_of_edge(edge):
    """Fine comparator i switches at edges i+1+16n, so edge e belongs to comparator (e-1) mod 16."""
    return (edge - 1) % FINE


def comparator_reads_crossed(comparator):
    """C08..C15 read F00..F07 with P and N crossed."""
    return comparator >= FINE // 2


@dataclass
class Draw:
    """One converter's random errors."""
    segments_p: np.ndarray
    segments_n: np.ndarray
    pair_offsets_gate: np.ndarray
    tails: np.ndarray
    fine_offsets: np.ndarray
    coarse_offsets: np.ndarray


def nominal_draw():
    return Draw(np.zeros(SEGMENTS), np.zeros(SEGMENTS), np.zeros(PAIRS), np.zeros(PAIRS), np.zeros(FINE),
                np.zeros(len(COARSE_PAIRS)))


def random_draw(corner, generator):
    """Segment, pair, tail and comparator errors of one converter, each from its own block deck's sigma."""
    return Draw(segments_p=generator.normal(0, corner.segment_sigma, SEGMENTS),
                segments_n=generator.normal(0, corner.segment_sigma, SEGMENTS),
                pair_offsets_gate=generator.normal(0, corner.pair_sigma_gate, PAIRS),
                tails=generator.normal(0, corner.tail_sigma, PAIRS),
                fine_offsets=generator.normal(0, corner.cmp_sigma_fold, FINE),
                coarse_offsets=generator.normal(0, corner.cmp_sigma_fold, len(COARSE_PAIRS)))


def ladder_shifts_gate(draw, segment_drop_gate):
    """Shift of each pair's crossing at its gates from the ladder's segment errors.

    Pair k reads P(k) against N(39-k), and each tap lies below its top by the string current times the
    resistance above it, so an error e_i of segment i moves pair k by ΔV (sum of e_p over i < k less the sum of
    e_n over i < 39-k), ΔV the nominal segment drop at the gates.
    """
    above_p = np.concatenate(([0.0], np.cumsum(draw.segments_p)))
    above_n = np.concatenate(([0.0], np.cumsum(draw.segments_n)))
    pairs = np.arange(PAIRS)
    return segment_drop_gate * (above_p[pairs] - above_n[SEGMENTS - pairs])


def tail_shifts_gate(draw, overdrive):
    """Shift of each pair's crossing from the other tails of its folder: the overdrive times the signed sum of
    their current errors (the form of equation (2) of the cascaded-folding paper, crossing by crossing)."""
    shifts = np.zeros(PAIRS)
    for pair in range(PAIRS):
        shifts[pair] = overdrive * sum(sign * draw.tails[other] for other, sign in steering_signs(pair).items())
    return shifts


def spread(gate_shifts, kernel):
    """Shift of every edge from -7 to 71 for the given shift of each pair's crossing at its gates: the resistive
    interpolation ring averages each pair's shift over its neighbours' edges, as the kernel says."""
    shifts = np.zeros(EDGES.size)
    for pair, shift in enumerate(gate_shifts):
        place = edge_of_pair(pair) - FIRST_EDGE
        low, high = max(place - SPREAD, 0), min(place + SPREAD + 1, EDGES.size)
        shifts[low:high] += shift * kernel[low - place + SPREAD:high - place + SPREAD]
    return shifts


def edges(corner, draw):
    """Input level of every edge from -7 to 71, and of the four coarse thresholds, for one converter."""
    levels = nominal_edges(corner)
    segment_drop_gate = corner.tap_gain * (levels[-1] - levels[0]) / (LAST_EDGE - FIRST_EDGE)

    # folder pair crossings, at the gates, then at the input
    pair_gate = draw.pair_offsets_gate + tail_shifts_gate(draw, corner.overdrive)
    ladder_gate = ladder_shifts_gate(draw, segment_drop_gate)
    levels += spread(pair_gate + ladder_gate, corner.kernel)

    # fine comparators, referred through the folding signal's slope at each edge inside full scale
    slopes = np.interp(EDGES, np.arange(LEVELS + 1), corner.fold_slopes)
    for index, edge in enumerate(EDGES):
        comparator = comparator_of_edge(edge)
        offset = corner.cmp_mean_fold + draw.fine_offsets[comparator]
        if comparator_reads_crossed(comparator):
            offset = -offset
        levels[index] += offset / slopes[index]

    # coarse comparators read the ladder taps directly
    slope, intercept = edge_line(corner.static_edges)
    coarse = np.array([intercept + slope * edge_of_pair(pair) for pair in COARSE_PAIRS], dtype=float)
    coarse += (ladder_gate[list(COARSE_PAIRS)] + corner.cmp_mean_fold + draw.coarse_offsets) / corner.tap_gain
    return levels, coarse


def comparator_bits(levels, coarse, inputs):
    """C00..C15 and K0..K3 for each input level.

    Every comparator is 0 inside code 0 and toggles at each of its edges that lies between code 0 and the input,
    so C08..C14 count the out-of-range edges below full scale as well.
    """
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    fine = np.zeros((inputs.size, FINE), dtype=int)
    for index, edge in enumerate(EDGES):
        crossed = inputs > levels[index] if edge >= 1 else inputs < levels[index]
        fine[:, comparator_of_edge(edge)] ^= crossed.astype(int)
    coarse_bits = (inputs[:, None] > np.asarray(coarse)[None, :]).astype(int)
    return fine, coarse_bits


def decode(fine, coarse):
    """Output code and OVR from the comparator bits, by the encoder's rules: a three-input majority over each bit
    and its neighbours (C00 inverted beside C15 and C15 inverted beside C00), the boundary position in C00..C14,
    the fine MSB from C15, and the period and range from the coarse bits."""
    fine = np.atleast_2d(fine)
    coarse = np.atleast_2d(coarse)
    ring = np.concatenate((1 - fine[:, -1:], fine, 1 - fine[:, :1]), axis=1)
    filtered = ((ring[:, :-2] + ring[:, 1:-1] + ring[:, 2:]) >= 2).astype(int)
    transitions = filtered[:, 1:] ^ filtered[:, :-1]
    position = np.zeros(fine.shape[0], dtype=int)
    for index in range(1, FINE):
        position |= np.where(transitions[:, index - 1] == 1, index, 0)
    msb = filtered[:, -1]
    over = (msb == 0) & (coarse[:, 3] == 1)
    under = (msb == 1) & (coarse[:, 0] == 0)
    period = np.where(msb == 1, coarse[:, 2], coarse[:, 1])
    code = (period << 5) | (msb << 4) | position
    code = np.where(over, LEVELS - 1, np.where(under, 0, code))
    return code, (over | under).astype(int)


def settled_inputs(corner, inputs):
    """Inputs as the fine comparators see them: each sample short of its step from the one before by the ladder's
    residue, which grows from the middle of the string towards its ends.

    The residue of a tap at distance d from its top is taken to grow as (d/39)^2 between the tops' share and the
    end pair's, as in a distributed RC line; the pair that decides a sample sits at the sample's own level.
    """
    inputs = np.asarray(inputs, dtype=float)
    if corner.settle_end == 0 and corner.settle_top == 0:
        return inputs.copy()
    top_tap = corner.settle_top / 2
    far_tap = corner.settle_end - top_tap
    # pair k crosses at (2k - 39) LSB, so a sample's deciding pair sits at k/39 = (x/LSB + 39)/78 along the string
    place = np.clip((inputs / LSB + SEGMENTS) / (2 * SEGMENTS), 0, 1)
    share = 2 * top_tap + (far_tap - top_tap) * (place ** 2 + (1 - place) ** 2)
    steps = np.diff(inputs, prepend=inputs[0])
    return inputs + share * steps


def convert(corner, draw, inputs, noise=None):
    """Codes of one converter for a record of input samples; noise, if given, is added to each sample."""
    seen = settled_inputs(corner, inputs)
    if noise is not None:
        seen = seen + noise
    levels, coarse = edges(corner, draw)
    fine, coarse_bits = comparator_bits(levels, coarse, seen)
    return decode(fine, coarse_bits)[0]


def sine_record(count, cycles, amplitude_dbfs=-0.5, phase=0.0):
    """A coherent sine of `cycles` periods in `count` samples at the given level below full scale."""
    amplitude = FULL_SCALE / 2 * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def sndr_db(codes, cycles):
    """SNDR of a coherent record with no window."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    noise = power.sum() - signal
    if noise <= 0:
        raise ValueError("the record holds no noise or distortion")
    return float(10 * np.log10(signal / noise))


def worst_sndr(corner, converters, count, cycles, seed, phase=0.3):
    """Lowest SNDR of `converters` drawn converters for one coherent sine, each with its own noise."""
    generator = np.random.default_rng(seed)
    inputs = sine_record(count, cycles, phase=phase)
    results = []
    for _ in range(converters):
        draw = random_draw(corner, generator)
        noise = generator.normal(0, corner.noise, count) if corner.noise > 0 else None
        results.append(sndr_db(convert(corner, draw, inputs, noise), cycles))
    return worst_and_median(results)


TERMS = {"pair": ("pair_sigma_gate",), "tail": ("tail_sigma",), "ladder": ("segment_sigma",),
         "comparator": ("cmp_sigma_fold",)}


def term_sigmas(corner, converters, seed):
    """Rms shift of the code edges inside full scale that each random term gives on its own, over `converters`
    draws, in volts at the input."""
    generator = np.random.default_rng(seed)
    inside = (EDGES >= 1) & (EDGES <= LEVELS - 1)
    silent = {name: 0.0 for names in TERMS.values() for name in names}
    plain = replace(corner, **silent)
    reference = edges(plain, nominal_draw())[0][inside]
    result = {}
    for term, names in TERMS.items():
        alone = replace(plain, **{name: getattr(corner, name) for name in names})
        shifts = [edges(alone, random_draw(alone, generator))[0][inside] - reference for _ in range(converters)]
        result[term] = float(np.sqrt(np.mean(np.square(shifts))))
    return result


def static_error(corner):
    """Rms distance of the static code edges 1 to 63 from their straight line, in volts at the input."""
    slope, intercept = edge_line(corner.static_edges)
    edges_inside = np.arange(1, LEVELS)
    return float(np.sqrt(np.mean((corner.static_edges[1:-1] - (intercept + slope * edges_inside)) ** 2)))


def worst_and_median(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite figure to pick the worst from")
    return float(values.min()), float(np.median(values))
