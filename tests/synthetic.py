"""Synthetic records shaped like the benches' wrdata files."""
import numpy as np

VDD = 1.8
PERIOD = 5e-9
STEP = 20e-12


def clock(time, first_edge=1e-9):
    phase = ((time - first_edge) % PERIOD) / PERIOD
    return np.where((time >= first_edge) & (phase < 0.5), VDD, 0.0)


def code_bits(codes):
    """Columns d0..d5 at full swing for an array of codes."""
    codes = np.asarray(codes)
    return {f"d{bit}": np.where((codes >> bit) & 1, VDD, 0.0) for bit in range(6)}


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, rows, header=header, comments="")
