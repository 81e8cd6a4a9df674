# Period jitter estimate from .noise

import math
import re

from measure.bias_check import bias_names
from measure.rails import check_rails
from measure.waves import (MeasureError, print_figures, progress, read_figures, run, signoff_file,
                           supply_voltage)

RANGES = ["a", "b"]
STATES = ["charge", "discharge"]
OUTPUTS = ["win", "ramp", "err"]
SHARED = ["jitter_window", "jitter_icharge", "jitter_idischarge", "jitter_vn_hi", "jitter_vn_lo",
          "jitter_band_low"]
PER_RANGE = ["c", "td_hi", "td_lo", "band_high"]
TOP_DEVICES = 5

# Relative slack on the printed noise figures, which carry six digits
ROUNDING = 1e-4

# The parts of one listing must add in power to its total within this share
PARTS_SLACK = 0.01

PART_LINE = re.compile(r"^onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$")
THERMAL = "body thermal noise"
FLICKER = "body 1/f noise"


def figure_names():
    names = list(SHARED)
    for x in RANGES:
        names += [f"jitter_{quantity}_{x}" for quantity in PER_RANGE]
        names += [f"jitter_{output}_{state}_{x}" for state in STATES for output in OUTPUTS]
    return names


def listing_name(output, state, x):
    return f"noise_{output}_{state}_{x}.txt"


def positive(name, value):
    if not value > 0:
        raise MeasureError(f"{name} = {value!r} must be positive")


def not_negative(name, value):
    if not value >= 0:
        raise MeasureError(f"{name} = {value!r} must not be negative")


def period(capacitance, window, icharge, idischarge, td_hi, td_lo):
    """Half periods and whole period, T = C*W*(1/I_c + 1/|I_d|) + 4*t_d."""
    for name, value in dict(c=capacitance, window=window, td_hi=td_hi, td_lo=td_lo).items():
        positive(name, value)
    if not (icharge > 0 and idischarge < 0):
        raise MeasureError(f"charge current {icharge!r} must flow into the ramp and discharge "
                           f"current {idischarge!r} out of it")
    charge = capacitance * window / icharge
    discharge = -capacitance * window / idischarge

    # Each comparator trips once at the end of its own ramp and once at the start of the other
    whole = charge + discharge + 2 * (td_hi + td_lo)
    return {"charge": charge, "discharge": discharge, "whole": whole}


def period_sum(contributions):
    """Sum signed amplitudes of each source, then add the sources in power."""
    if not contributions:
        raise MeasureError("no noise contribution given")
    power = 0.0
    for source, amplitudes in contributions.items():
        if not amplitudes:
            raise MeasureError(f"{source} has no contribution")
        for value in amplitudes:
            if not math.isfinite(value):
                raise MeasureError(f"{source} has a contribution of {value!r}")
        power += sum(amplitudes) ** 2
    return math.sqrt(power)


def check_combination(window, ramp, error, where):
    """The one output is window minus ramp, so its rms lies between |w - r| and w + r."""
    low = abs(window - ramp) * (1 - ROUNDING)
    high = (window + ramp) * (1 + ROUNDING)
    if not low <= error <= high:
        raise MeasureError(
            f"{where}: one output {error!r} lies outside |w - r| to w + r of window {window!r} and "
            f"ramp {ramp!r}, so the three runs are not of one circuit")


def read_parts(path):
    """Noise generators of one .noise output and their integrated rms, in listed order."""
    entries = []
    total = None
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = PART_LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: {match.group(2)} is not a number")
            if not (math.isfinite(value) and value >= 0):
                raise MeasureError(f"{path}:{number}: {value!r} is not a noise figure")
            if match.group(1) is None:
                if total is not None:
                    raise MeasureError(f"{path}:{number}: second onoise_total")
                total = value
            else:
                entries.append((match.group(1), value))
    if total is None or not entries:
        raise MeasureError(f"{path}: no device noise figures")
    return total, own_parts(entries, total, path)


def own_parts(entries, total, where):
    """Drop each device's own total and check that its parts add up to the output's total.

    ngspice prints a total for each compiled device that is not the power sum of its parts, so the
    parts are kept. A part name can repeat within one device, so each part is keyed by its
    occurrence as well.
    """
    names = {name for name, _ in entries}
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}
    parts = {}
    seen = {}
    for name, value in entries:
        if name in parents:
            continue
        seen[name] = seen.get(name, 0) + 1
        parts[(name, seen[name])] = value
    summed = math.sqrt(sum(value ** 2 for value in parts.values()))
    if abs(summed - total) > PARTS_SLACK * total:
        raise MeasureError(f"{where}: device parts sum to {summed!r} against a total of {total!r}")
    return parts


def check_resistor_noise(parts, where):
    """The rppd resistors must show both thermal and 1/f noise, or the window term reads low."""
    for kind in [THERMAL, FLICKER]:
        if not any(name.endswith(kind) and value > 0 for (name, _), value in parts.items()):
            raise MeasureError(f"{where}: no resistor shows {kind}")


def combine_states(listings, weights, where):
    """Amplitude of each noise generator in the period, its half-period errors added in phase.

    A generator of the shared chain moves both half periods the same way, and one inside the core
    reaches only its own half, so the halves are added in phase. Where a residue could change sign
    between the halves, this reads high rather than low.
    """
    if sorted(listings) != sorted(weights):
        raise MeasureError(f"{where}: states {sorted(listings)} against weights {sorted(weights)}")
    keys = None
    for state, parts in listings.items():
        if keys is None:
            keys = set(parts)
        elif set(parts) != keys:
            raise MeasureError(f"{where}: the {state} state lists other noise generators")
    return {key: [weights[state] * parts[key] for state, parts in listings.items()]
            for key in sorted(keys)}


def device_of(name):
    parts = name.split(".")
    if len(parts) > 2 and parts[0] == "n":
        parts = parts[1:-1]
    return ".".join(parts)


def largest_devices(contributions, count=TOP_DEVICES):
    """Power sum of each device's generators in the period, largest first."""
    power = {}
    for (name, _), amplitudes in contributions.items():
        device = device_of(name)
        power[device] = power.get(device, 0.0) + sum(amplitudes) ** 2
    ranked = sorted(power.items(), key=lambda item: (-item[1], item[0]))
    return [(device, math.sqrt(value)) for device, value in ranked[:count]]


def comparator_terms(share, window, vn_hi, vn_lo):
    """Upper comparator ends one ramp and starts the other, the lower one trips twice apart."""
    positive("window", window)
    not_negative("vn_hi", vn_hi)
    not_negative("vn_lo", vn_lo)
    high = share * 2 * vn_hi / (2 * window)
    low = share * math.sqrt(2) * vn_lo / (2 * window)
    return high, low


def jitter_terms(halves, window, vn_hi, vn_lo, listings, where):
    """Terms of one range as fractions of the period.

    listings maps each output (win, ramp, err) to the parts of each state.
    """
    weights = {state: halves[state] / halves["whole"] for state in STATES}
    share = sum(weights.values())
    terms = {}
    contributions = {}
    for output, name in [("win", "window"), ("ramp", "ramp"), ("err", "ramp_window")]:
        contributions[output] = combine_states(listings[output], weights, f"{where} {output}")
        terms[name] = period_sum(contributions[output])
    high, low = comparator_terms(share, window, vn_hi, vn_lo)
    terms["comp_hi"] = high
    terms["comp_lo"] = low
    terms["comp"] = math.hypot(high, low)

    # Add the comparators in power, since their devices are their own
    terms["total"] = math.hypot(terms["ramp_window"], terms["comp"])
    terms["share"] = share
    return terms, contributions["err"]


def read_listings(figures, x):
    listings = {output: {} for output in OUTPUTS}
    for state in STATES:
        totals = {}
        for output in OUTPUTS:
            path = signoff_file(listing_name(output, state, x))
            total, parts = read_parts(path)
            printed = figures[f"jitter_{output}_{state}_{x}"]
            if abs(total - printed) > ROUNDING * printed:
                raise MeasureError(f"{path}: total {total!r} differs from "
                                   f"jitter_{output}_{state}_{x} = {printed!r}")
            if output == "win":
                check_resistor_noise(parts, path)
            listings[output][state] = parts
            totals[output] = printed
        check_combination(totals["win"], totals["ramp"], totals["err"], f"{state} state, range {x}")
    return listings


def jitter_figures(figures, listings):
    for name in ["jitter_window", "jitter_band_low"]:
        positive(name, figures[name])
    window = figures["jitter_window"]
    results = {}
    contributions = {}
    for x in RANGES:
        halves = period(figures[f"jitter_c_{x}"], window, figures["jitter_icharge"],
                        figures["jitter_idischarge"], figures[f"jitter_td_hi_{x}"],
                        figures[f"jitter_td_lo_{x}"])
        if not figures[f"jitter_band_high_{x}"] > figures["jitter_band_low"]:
            raise MeasureError(f"band of range {x} is empty")
        terms, contributions[x] = jitter_terms(halves, window, figures["jitter_vn_hi"],
                                               figures["jitter_vn_lo"], listings[x], f"range {x}")
        results[f"jitter_{x}_pct"] = 100 * terms["total"]
        for term in ["window", "ramp", "ramp_window", "comp_hi", "comp_lo", "comp"]:
            results[f"jitter_{x}_{term}_pct"] = 100 * terms[term]
        results[f"jitter_{x}_period_ns"] = 1e9 * halves["whole"]
        results[f"jitter_{x}_share"] = terms["share"]
        results[f"jitter_{x}_band_high_hz"] = figures[f"jitter_band_high_{x}"]
    results["jitter_band_low_hz"] = figures["jitter_band_low"]
    return results, contributions


def main():
    path = signoff_file("run.log")
    progress(f"jitter: reading {path}")

    # Refuse a false operating point before reading any noise
    lines = read_figures(path, bias_names(path))
    for name, (low, _) in check_rails(lines, supply_voltage()).items():
        progress(f"jitter: {name} = {low:.4f} V")

    # Read the figures and the listings of both ranges
    figures = read_figures(path, figure_names())
    listings = {x: read_listings(figures, x) for x in RANGES}
    results, contributions = jitter_figures(figures, listings)

    # Report the terms, the band and the largest devices of each range
    for x in RANGES:
        progress(f"jitter: range {x.upper()} estimate, band {results['jitter_band_low_hz']:.3g} Hz "
                 f"to {results[f'jitter_{x}_band_high_hz']:.3g} Hz, period "
                 f"{results[f'jitter_{x}_period_ns']:.1f} ns")
        for term in ["window", "ramp", "ramp_window", "comp_hi", "comp_lo", "comp"]:
            progress(f"jitter:   {term} {results[f'jitter_{x}_{term}_pct']:.4f}%")
        listed = ", ".join(f"{name} {100 * value:.4f}%"
                           for name, value in largest_devices(contributions[x]))
        progress(f"jitter:   largest devices in the ramp and window output: {listed}")
    progress("jitter: these figures are estimates from .noise, not from a transient run")
    print_figures(results)


if __name__ == "__main__":
    run(main)
