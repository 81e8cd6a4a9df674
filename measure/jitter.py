# Period jitter estimate from .noise

import math

from measure.waves import MeasureError, print_figures, progress, read_figures, run, signoff_file

RANGES = ["a", "b"]
SHARED = ["jitter_vn_hi", "jitter_vn_lo", "jitter_vn_window", "jitter_window"]
PER_RANGE = ["period", "slope", "iosc", "in_charge", "in_discharge"]


def figure_names():
    names = [f"jitter_{quantity}_{x}" for x in RANGES for quantity in PER_RANGE]
    return names + SHARED


def jitter_terms(period, slope, iosc, in_charge, in_discharge, vn_hi, vn_lo, vn_window, window):
    values = dict(period=period, slope=slope, iosc=iosc, window=window)
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"{name} = {value!r} must be positive")
    noise = dict(in_charge=in_charge, in_discharge=in_discharge, vn_hi=vn_hi, vn_lo=vn_lo,
                 vn_window=vn_window)
    for name, value in noise.items():
        if not value >= 0:
            raise MeasureError(f"{name} = {value!r} must not be negative")

    # Sum ramp noise over both half periods
    ramp_time = window / slope
    ramp = math.hypot(in_charge / iosc * ramp_time, in_discharge / iosc * ramp_time) / period

    # Count the upper comparator twice with correlated sign, the lower one as two draws
    comp = math.sqrt(4 * vn_hi ** 2 + 2 * vn_lo ** 2) / slope / period

    # Take the ladder window noise as a share of the window
    thr = vn_window / window

    total = math.sqrt(ramp ** 2 + comp ** 2 + thr ** 2)
    return {"ramp": ramp, "comp": comp, "thr": thr, "total": total}


def jitter_figures(figures):
    shared = {name[len("jitter_"):]: figures[name] for name in SHARED}
    results = {}
    terms = {}
    for x in RANGES:
        own = {quantity: figures[f"jitter_{quantity}_{x}"] for quantity in PER_RANGE}
        terms[x] = jitter_terms(**own, **shared)
        results[f"jitter_{x}_pct"] = 100 * terms[x]["total"]
    for x in RANGES:
        for term in ["ramp", "comp", "thr"]:
            results[f"jitter_{x}_{term}_pct"] = 100 * terms[x][term]
    return results


def main():
    path = signoff_file("run.log")
    progress(f"jitter: reading {path}")
    figures = read_figures(path, figure_names())
    results = jitter_figures(figures)
    progress("jitter: these figures are estimates from .noise, not from a transient run")
    print_figures(results)


if __name__ == "__main__":
    run(main)
