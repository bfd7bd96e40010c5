"""Generates the datasheet's plots in doc/ from the records of finished sign-off runs (make plots)."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "post"))
import linearity  # noqa: E402
import waves  # noqa: E402

SIZE = (6.0, 3.2)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"^(sndr(?:_median)?_c(\d{3})_db)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
RECORD = 1024


def one(pattern, folder):
    found = sorted(Path(folder).glob(pattern))
    if not found:
        raise ValueError(f"{folder}: no file matches {pattern}")
    return found[0]


def save(figure, name, output):
    figure.tight_layout()
    path = Path(output) / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def ramp_codes(folder, first, count):
    """Codes of every segment of a ramp run, in order, each segment holding count samples after first."""
    places = sorted(Path(folder).glob("segment*"), key=lambda place: int(place.name.removeprefix("segment")))
    if not places:
        raise ValueError(f"{folder}: no ramp segments")
    codes = []
    for place in places:
        columns = waves.load(place / "codes.txt")
        codes.append(waves.sample_codes(columns, first, count, float(np.max(columns["clk"])) / 2))
    return np.concatenate(codes)


def plot_linearity(codes, output):
    dnl, inl = linearity.profile(codes)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.0))
    upper.step(np.arange(1, 63), dnl, where="mid", color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, 64), inl, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.grid(alpha=0.3)
    save(figure, "linearity.png", output)


def plot_spectrum(record, cycles, output):
    codes = np.loadtxt(record, skiprows=1).astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = np.nan
    level = 10 * np.log10(np.maximum(power / np.nanmax(power), 1e-12))
    frequency = np.arange(power.size) / codes.size
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency, -80, np.maximum(level, -80), color="tab:blue", linewidth=1.0)
    axes.plot(frequency[cycles], 0, "v", color="tab:red")
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dB below the signal")
    axes.grid(alpha=0.3)
    save(figure, "spectrum.png", output)


def sweep_figures(log):
    worst, median = {}, {}
    for name, cycles, value in FIGURE.findall(Path(log).read_text()):
        (median if "median" in name else worst)[int(cycles)] = float(value)
    if not worst or set(worst) != set(median):
        raise ValueError(f"{log}: no complete SNDR sweep")
    return worst, median


def plot_model_sweep(logs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, log in logs.items():
        worst, median = sweep_figures(log)
        cycles = sorted(worst)
        frequency = np.array(cycles) / RECORD
        line, = axes.plot(frequency, [median[c] for c in cycles], marker="o", markersize=3, label=f"{corner}, median")
        axes.plot(frequency, [worst[c] for c in cycles], linestyle="--", color=line.get_color(), linewidth=0.8)
    axes.axhline(34, color="grey", linewidth=0.8)
    axes.set_ylim(top=max(axes.get_ylim()[1], 35))
    axes.set_xlabel("input frequency / fs")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(0, 0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "model_sndr.png", output)


def plot_wake(record, output):
    columns = waves.load(record)
    threshold = float(np.max(columns["clk"])) / 2
    time = columns["time"]
    start = waves.falling_edges(time, columns["pd"], threshold)[0]
    codes = waves.code_trace(columns, threshold)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time - start) * 1e9, codes, color="tab:blue", drawstyle="steps-post")
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.axvline(40, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time after PD falls (ns)")
    axes.set_ylabel("output code D")
    axes.set_xlim(-5, (time[-1] - start) * 1e9)
    axes.grid(alpha=0.3)
    save(figure, "wake.png", output)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="output folder of a whole signoff run")
    parser.add_argument("--fine", type=Path, required=True, help="output folder of make linearity-fine")
    parser.add_argument("--wake-corner", default="ss_cold")
    parser.add_argument("--wake-phase", default="0.5")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)
    spec = options.run / "spec"
    plot_linearity(ramp_codes(options.fine / "spec/ramp_fine/tt", 4, 288), options.output)
    plot_spectrum(one("sine/tt/sine_codes.txt", spec), 13, options.output)
    plot_model_sweep({corner: one(f"model/{corner}*/command.log", spec) for corner in CORNERS}, options.output)
    plot_wake(one(f"wake/{options.wake_corner}_pd_phase_{options.wake_phase}/codes.txt", spec), options.output)


if __name__ == "__main__":
    main()
