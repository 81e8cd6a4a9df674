# Dither profile plot

import sys

import numpy as np

from measure.waves import MeasureError, progress

HEADER = "step,code,freq_mhz,right"


def read_steps(path):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise MeasureError(f"{path}:1: header must be {HEADER}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            step, code, right = int(fields[0]), int(fields[1]), int(fields[3])
            frequency = float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot read '{line}'") from None
        if len(fields) != 4 or right not in (0, 1) or not np.isfinite(frequency):
            raise MeasureError(f"{path}:{number}: cannot read '{line}'")
        rows.append((step, code, frequency, right))
    if not rows:
        raise MeasureError(f"{path}: no steps")
    step, code, frequency, right = (np.array(column) for column in zip(*rows))
    return step, code, frequency, right.astype(bool)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.plot_profile CSV PNG", file=sys.stderr)
        return 2

    # Load matplotlib here so that the measurements run without it
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plot_profile: error: matplotlib is not installed, so no plot was made",
              file=sys.stderr)
        return 1

    csv_path, png_path = argv
    try:
        step, code, frequency, right = read_steps(csv_path)
    except (MeasureError, OSError) as error:
        print(f"plot_profile: error: {error}", file=sys.stderr)
        return 1

    # Draw the steps and mark the wrong ones
    progress(f"plot_profile: {len(step)} steps from {csv_path}")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.step(step, frequency, where="mid", color="tab:blue", linewidth=1.2)
    axes.plot(step[right], frequency[right], "o", color="tab:blue", markersize=3,
              label="right direction")
    if np.any(~right):
        axes.plot(step[~right], frequency[~right], "x", color="tab:red", markersize=7,
                  label="wrong direction")
    axes.set_xlabel("Step")
    axes.set_ylabel("Mean frequency (MHz)")
    axes.set_title(f"Dither profile, {int(right.sum())} of {len(step)} steps right")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)
    plt.close(figure)
    progress(f"plot_profile: wrote {png_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
