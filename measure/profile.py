# Dither profile on the whole oscillator

import os

import numpy as np

from measure.waves import (MeasureError, crossings, print_figures, progress, read_table, run,
                           signoff_file, supply_voltage)

SETTLE_CLOCKS = 16
STEPS = 28
COLUMNS = ["time", "en", "clk_out", "tick", "src0", "src1", "src2", "snk0", "snk1", "snk2"]
STEPS_FILE = "profile_steps.csv"


def array_code(t, bits, at, vdd):
    value = np.zeros(len(at), dtype=int)
    for weight, bit in enumerate(bits):
        value += (np.interp(at, t, bit) > vdd / 2).astype(int) << weight
    return value


def group_steps(code):
    starts = np.concatenate([[0], np.flatnonzero(np.diff(code)) + 1])
    ends = np.concatenate([starts[1:], [len(code)]])
    return list(zip(starts.tolist(), ends.tolist()))


def profile_figures(t, en, clk_out, tick, src, snk, vdd):
    t = np.asarray(t, dtype=float)
    level = vdd / 2
    for signal in [en, clk_out, tick, *src, *snk]:
        if np.shape(signal) != t.shape or not np.all(np.isfinite(signal)):
            raise MeasureError("signals must be finite and as long as time")

    # Find enable and the clock periods after it
    enable = crossings(t, en, level, rising=True)
    if len(enable) == 0:
        raise MeasureError("en never rises")
    t_en = enable[0]
    edges = crossings(t, clk_out, level, rising=True)
    edges = edges[edges > t_en]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising clk_out edges after en")
    periods = np.diff(edges)
    ticks = crossings(t, tick, level, rising=True), crossings(t, tick, level, rising=False)
    ctrl_edges = sum(int(np.count_nonzero(side > t_en)) for side in ticks)

    # Read the code at each period midpoint
    middle = (edges[:-1] + edges[1:]) / 2
    source = array_code(t, src, middle, vdd)
    sink = array_code(t, snk, middle, vdd)
    both = np.flatnonzero((source > 0) & (sink > 0))
    if len(both):
        raise MeasureError(
            f"source and sink both on in period {both[0]} ({middle[both[0]]:.6e} s)")
    code = source - sink

    # Find the first step that starts after settling
    steps = group_steps(code)
    later = [index for index, (start, _) in enumerate(steps)
             if index > 0 and start >= SETTLE_CLOCKS]
    if not later:
        raise MeasureError(f"no code change at or after clock {SETTLE_CLOCKS} "
                           f"({len(periods)} periods, codes {sorted(set(code.tolist()))})")
    first = later[0]

    # Score complete steps against the one before
    frequency = [float(np.mean(1 / periods[start:end])) for start, end in steps]
    last = min(first + STEPS, len(steps) - 1)
    rows = []
    for index in range(first, last):
        step_code = int(code[steps[index][0]])
        before_code = int(code[steps[index - 1][0]])
        direction = np.sign(frequency[index] - frequency[index - 1])
        right = direction == np.sign(step_code - before_code) and abs(step_code - before_code) == 1
        rows.append((index - first + 1, step_code, frequency[index] / 1e6, int(right)))

    figures = {
        "steps_right": sum(row[3] for row in rows),
        "steps_scored": len(rows),
        "first_scored_clock": steps[first][0],
        "clk_edges": len(edges),
        "ctrl_edges": ctrl_edges,
    }
    return figures, rows


def write_steps(path, rows):
    with open(path, "w") as handle:
        handle.write("step,code,freq_mhz,right\n")
        for step, code, frequency, right in rows:
            handle.write(f"{step},{code},{frequency!r},{right}\n")


def main():
    path = signoff_file("profile.dat")
    vdd = supply_voltage()
    progress(f"profile: reading {path}")
    table = read_table(path, COLUMNS)
    figures, rows = profile_figures(
        table["time"], table["en"], table["clk_out"], table["tick"],
        [table[f"src{bit}"] for bit in range(3)], [table[f"snk{bit}"] for bit in range(3)], vdd)

    steps_path = os.path.join(os.path.dirname(path), STEPS_FILE)
    progress(f"profile: writing {steps_path}")
    write_steps(steps_path, rows)
    print_figures(figures)


if __name__ == "__main__":
    run(main)
