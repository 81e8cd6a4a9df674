# Datasheet plots from the model and start-up benches

import argparse
import os

import numpy as np

from measure import spectrum
from measure.waves import MeasureError, crossings, progress, read_table, run

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
STEP_CLOCKS = 32
TRIANGLE = list(range(8)) + list(range(6, 0, -1))
PROFILE_CODES = TRIANGLE + [-code for code in TRIANGLE]


def step_frequencies(edges):
    """Mean frequency of each step of the first profile, skipping the clock in which the code changes."""
    edges = np.asarray(edges, dtype=float)
    needed = len(PROFILE_CODES) * STEP_CLOCKS + 1
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} rising edges, a profile needs {needed}")
    frequencies = []
    for step in range(len(PROFILE_CODES)):
        first = step * STEP_CLOCKS + 1
        last = (step + 1) * STEP_CLOCKS
        frequencies.append((last - first) / (edges[last] - edges[first]))
    return np.array(frequencies)


def code_frequencies(edges):
    """Frequency of each code from -7 to +7, the mean of the steps that hold it."""
    steps = step_frequencies(edges)
    codes = np.arange(-7, 8)
    return codes, np.array([steps[[i for i, c in enumerate(PROFILE_CODES) if c == code]].mean()
                            for code in codes])


def new_axis():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6, 3.6), dpi=100)


def save(figure, axis, output, **legend):
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, **legend)
    figure.tight_layout()
    figure.savefig(output)


def plot_codes(folder, output):
    figure, axis = new_axis()
    for corner in CORNERS:
        path = os.path.join(folder, corner, "model_edges.txt")
        progress(f"plot: reading {path}")
        codes, frequencies = code_frequencies(spectrum.read_edges(path))
        axis.plot(codes, frequencies / 1e6, marker="o", markersize=3, label=corner)
    axis.set_xlabel("code (source positive, sink negative)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Range A, frequency against code (model)")
    save(figure, axis, output, loc="upper left")


def plot_spectrum(folder, output):
    path = os.path.join(folder, "tt", "model_edges.txt")
    progress(f"plot: reading {path}")
    edges = spectrum.read_edges(path)
    tunings, levels = spectrum.tuning_sweep(edges)
    reading = spectrum.peak_reduction_db(edges)
    figure, axis = new_axis()
    axis.plot(tunings / 1e6, levels, label="dithered, 32 clocks a step")
    axis.axhline(0.0, color="black", linewidth=0.8, linestyle="--", label="unmodulated tone")
    axis.set_xlabel("receiver tuning (MHz)")
    axis.set_ylabel("peak reading (dB)")
    axis.set_title(f"Range A at tt, 9 kHz RBW, peak detector (model): {reading:.2f} dB below")
    save(figure, axis, output)


def plot_startup(path, output):
    progress(f"plot: reading {path}")
    table = read_table(path, ["time", "en", "clk_out", "xdut.ramp"])
    time = table["time"] * 1e6
    vdd = float(np.max(table["en"]))
    if not vdd > 0:
        raise MeasureError(f"{path}: en never rises")
    enable = crossings(table["time"], table["en"], vdd / 2, rising=True)
    if len(enable) != 1:
        raise MeasureError(f"{path}: en rises {len(enable)} times, need once")
    figure, axis = new_axis()
    axis.plot(time, table["en"], label="en", linewidth=0.8)
    axis.plot(time, table["clk_out"], label="clk_out", linewidth=0.8)
    axis.plot(time, table["xdut.ramp"], label="ramp", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Start-up from en, range A, tt (extracted core)")
    save(figure, axis, output, loc="center right")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("kind", choices=["codes", "spectrum", "startup"])
    parser.add_argument("source", help="model run folder with one folder a corner, or a start-up table")
    parser.add_argument("output")
    arguments = parser.parse_args()
    if arguments.kind == "codes":
        plot_codes(arguments.source, arguments.output)
    elif arguments.kind == "spectrum":
        plot_spectrum(arguments.source, arguments.output)
    else:
        plot_startup(arguments.source, arguments.output)
    progress(f"plot: wrote {arguments.output}")


if __name__ == "__main__":
    run(main)
