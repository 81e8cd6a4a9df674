# Steering-array step DNL

import numpy as np

from measure.rails import check_rails
from measure.waves import (MeasureError, print_figures, progress, read_table, run, signoff_file,
                           supply_voltage)

CODES = 8
SINK_OFFSET = 10
TIE = 1e-9
BIAS_LINES = ["vsrc", "vsnk", "vpbf"]


def order_by_code(code, *currents):
    code = np.asarray(code, dtype=float)
    rounded = np.rint(code)
    if len(code) != CODES or np.any(np.abs(code - rounded) > 1e-6) \
            or sorted(rounded.astype(int).tolist()) != list(range(CODES)):
        raise MeasureError(f"codes must be 0 to {CODES - 1} once each, got {code.tolist()}")
    order = np.argsort(rounded)
    return [np.asarray(current, dtype=float)[order] for current in currents]


def array_steps(current, name):
    current = np.asarray(current, dtype=float)
    if not np.all(np.isfinite(current)):
        raise MeasureError(f"{name}: current is not finite")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"{name}: full-scale step {lsb!r} A is not positive")
    steps = np.diff(current)
    return lsb, steps / lsb - 1, int(np.count_nonzero(steps <= 0))


def dnl_figures(code, i_src, i_snk):
    i_src, i_snk = order_by_code(code, i_src, i_snk)
    lsb_src, dnl_src, wrong_src = array_steps(i_src, "i_src")
    lsb_snk, dnl_snk, wrong_snk = array_steps(i_snk, "i_snk")

    # Pick the worst step, the lower step and then the source winning a tie
    labels = np.concatenate([np.arange(1, CODES), SINK_OFFSET + np.arange(1, CODES)])
    dnl = np.concatenate([dnl_src, dnl_snk])
    magnitude = np.abs(dnl)
    worst = int(np.flatnonzero(magnitude >= magnitude.max() - TIE)[0])

    return {
        "dnl_max_lsb": float(magnitude.max()),
        "steps_wrong": wrong_src + wrong_snk,
        "lsb_src_na": lsb_src * 1e9,
        "lsb_snk_na": lsb_snk * 1e9,
        "worst_step": int(labels[worst]),
        "worst_dnl_lsb": float(dnl[worst]),
    }


def main():
    path = signoff_file("dnl.dat")
    progress(f"dnl: reading {path}")
    table = read_table(path, ["code", "i_src", "i_snk"] + BIAS_LINES)

    # Refuse a false operating point before judging the steps
    extremes = check_rails({name: table[name] for name in BIAS_LINES}, supply_voltage())
    for name, (low, high) in extremes.items():
        progress(f"dnl: {name} from {low:.4f} to {high:.4f} V")
    print_figures(dnl_figures(table["code"], table["i_src"], table["i_snk"]))


if __name__ == "__main__":
    run(main)
