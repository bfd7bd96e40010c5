"""Missing codes, DNL and INL from a slow ramp that overdrives both ends of the range."""
import numpy as np


def code_density(codes, levels=64):
    """Hits of each code in the record."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes in the record")
    if codes.min() < 0 or codes.max() >= levels:
        raise ValueError(f"a code lies outside 0 to {levels - 1}")
    return np.bincount(codes, minlength=levels)


def profile(codes, levels=64):
    """DNL of the inner codes 1 to levels-2, whose widths the ramp measures, and the end-point INL at the edges
    from code 1 up, both in LSB."""
    hits = code_density(codes, levels)
    inner = hits[1:-1].astype(float)
    if inner.sum() == 0:
        raise ValueError("the ramp never crosses the inner codes")
    dnl = inner / inner.mean() - 1
    return dnl, np.concatenate(([0.0], np.cumsum(dnl)))


def figures(codes, levels=64):
    """missing_codes over every code, and the largest DNL and INL (LSB) of the profile."""
    dnl, inl = profile(codes, levels)
    return {"missing_codes": int(np.count_nonzero(code_density(codes, levels) == 0)),
            "dnl_max_lsb": float(np.abs(dnl).max()), "inl_max_lsb": float(np.abs(inl).max())}


def transfer(codes, start, step, full_scale=0.8, levels=64):
    """Gain error (%) and input-referred offset (LSB) from the straight line fitted to the transition levels of a
    ramp whose sample i lies at start + i * step volts. The ideal transition into code k lies at (k - levels/2) LSB,
    and both figures are positive for a converter that reads high."""
    if not step > 0:
        raise ValueError("the ramp must rise")
    hits = code_density(codes, levels)
    lsb = full_scale / levels
    below = np.cumsum(hits)[:-1]
    transitions = start + (below - 0.5) * step
    k = np.arange(1, levels)
    slope, intercept = np.polyfit(k, transitions, 1)
    return {"gain_error_pct": float((lsb / slope - 1) * 100),
            "offset_lsb": float(-(intercept + slope * levels / 2) / lsb)}
