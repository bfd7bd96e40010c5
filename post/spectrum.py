"""Spectral figures of a coherently sampled record."""
import numpy as np


def figures(samples, cycles):
    """SNDR, SFDR (dB) and ENOB of a record holding exactly `cycles` periods of a sine, with no window."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not 0 < cycles < count / 2:
        raise ValueError(f"{count} samples can't hold {cycles} cycles below Nyquist")
    if np.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples repeat the same codes")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    if signal <= 1e-9 * power.sum():
        raise ValueError("the record holds no signal at the input frequency")
    rest = np.delete(power, cycles)
    noise = rest.sum()
    if noise <= 1e-15 * signal:
        raise ValueError("the record holds no noise or distortion, so it can't be a converter's output")
    sndr = 10 * np.log10(signal / noise)
    sfdr = 10 * np.log10(signal / rest.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}
