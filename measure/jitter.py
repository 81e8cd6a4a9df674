# Period jitter estimate from .noise

import math
import re

from measure.waves import MeasureError, print_figures, progress, read_figures, run, signoff_file

RANGES = ["a", "b"]
STATES = ["charge", "discharge"]
SHARED = ["jitter_window", "jitter_icharge", "jitter_idischarge", "jitter_vn_hi", "jitter_vn_lo",
          "jitter_band_low"]
PER_RANGE = ["c", "td_hi", "td_lo", "band_high"]
PER_STATE = ["win", "ramp", "err"]
TOP_DEVICES = 5

# Relative slack on the printed noise figures, which carry six digits
ROUNDING = 1e-4

DEVICE_LINE = re.compile(r"^onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$")


def figure_names():
    names = list(SHARED)
    for x in RANGES:
        names += [f"jitter_{quantity}_{x}" for quantity in PER_RANGE]
        names += [f"jitter_{part}_{state}_{x}" for state in STATES for part in PER_STATE]
    return names


def positive(name, value):
    if not value > 0:
        raise MeasureError(f"{name} = {value!r} must be positive")


def not_negative(name, value):
    if not value >= 0:
        raise MeasureError(f"{name} = {value!r} must not be negative")


def check_combination(window, ramp, error, where):
    """The one output is window minus ramp, so its rms lies between |w - r| and w + r."""
    low = abs(window - ramp) * (1 - ROUNDING)
    high = (window + ramp) * (1 + ROUNDING)
    if not low <= error <= high:
        raise MeasureError(
            f"{where}: one output {error!r} lies outside |w - r| to w + r of window {window!r} and "
            f"ramp {ramp!r}, so the three runs are not of one circuit")


def correlation(window, ramp, error):
    if window == 0 or ramp == 0:
        return 0.0
    return (window ** 2 + ramp ** 2 - error ** 2) / (2 * window * ramp)


def rms(values):
    return math.sqrt(sum(value ** 2 for value in values) / len(values))


def period(capacitance, window, icharge, idischarge, td_hi, td_lo):
    """Ramp time, whole period and the ramp's share of it."""
    for name, value in dict(c=capacitance, window=window, td_hi=td_hi, td_lo=td_lo).items():
        positive(name, value)
    if not (icharge > 0 and idischarge < 0):
        raise MeasureError(f"charge current {icharge!r} must flow into the ramp and discharge "
                           f"current {idischarge!r} out of it")
    ramp_time = capacitance * window * (1 / icharge - 1 / idischarge)

    # Four delays per period, each comparator trips once in each direction's turn
    delays = 2 * (td_hi + td_lo)
    whole = ramp_time + delays
    return ramp_time, whole, ramp_time / whole


def jitter_terms(share, window, vn_hi, vn_lo, states):
    """Terms of one range as fractions of the period.

    states holds, for the charge and the discharge state, the rms of the window alone, the ramp
    current alone and the one output (window minus ramp) over the band of integration.
    """
    positive("share", share)
    if share > 1:
        raise MeasureError(f"share = {share!r} exceeds 1")
    positive("window", window)
    not_negative("vn_hi", vn_hi)
    not_negative("vn_lo", vn_lo)
    if not states:
        raise MeasureError("no noise state given")
    for name, (win, ramp, error) in states.items():
        not_negative(f"window noise of {name}", win)
        not_negative(f"ramp noise of {name}", ramp)
        not_negative(f"one output of {name}", error)
        check_combination(win, ramp, error, name)

    # Take the mean square over the states, since each carries the current for half the ramp time
    window_term = share * rms([win for win, _, _ in states.values()])
    ramp_term = share * rms([ramp for _, ramp, _ in states.values()])
    together = share * rms([error for _, _, error in states.values()])
    rho = sum(correlation(*values) for values in states.values()) / len(states)

    # Add the comparators in power, the upper one counts in both halves
    comp = share * math.sqrt(4 * vn_hi ** 2 + 2 * vn_lo ** 2) / (2 * window)

    total = math.sqrt(together ** 2 + comp ** 2)
    return {"window": window_term, "ramp": ramp_term, "ramp_window": together,
            "correlation": rho, "comp": comp, "total": total}


def jitter_figures(figures):
    for name in ["jitter_window", "jitter_band_low"]:
        positive(name, figures[name])
    window = figures["jitter_window"]
    results = {}
    for x in RANGES:
        ramp_time, whole, share = period(
            figures[f"jitter_c_{x}"], window, figures["jitter_icharge"],
            figures["jitter_idischarge"], figures[f"jitter_td_hi_{x}"],
            figures[f"jitter_td_lo_{x}"])
        if not figures[f"jitter_band_high_{x}"] > figures["jitter_band_low"]:
            raise MeasureError(f"band of range {x} is empty")
        states = {f"{state}_{x}": tuple(figures[f"jitter_{part}_{state}_{x}"] for part in PER_STATE)
                  for state in STATES}
        terms = jitter_terms(share, window, figures["jitter_vn_hi"], figures["jitter_vn_lo"],
                             states)
        results[f"jitter_{x}_pct"] = 100 * terms["total"]
        for term in ["window", "ramp", "ramp_window", "comp"]:
            results[f"jitter_{x}_{term}_pct"] = 100 * terms[term]
        results[f"jitter_{x}_correlation"] = terms["correlation"]
        results[f"jitter_{x}_period_ns"] = 1e9 * whole
        results[f"jitter_{x}_share"] = share
        results[f"jitter_{x}_band_high_hz"] = figures[f"jitter_band_high_{x}"]
    results["jitter_band_low_hz"] = figures["jitter_band_low"]
    return results


def read_devices(path):
    """Device contributions to the one output, from ngspice's listing of the integrated noise."""
    entries = []
    total = None
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = DEVICE_LINE.match(line.strip())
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
    return total, device_totals(entries, total, path)


def device_totals(entries, total, where):
    """Sum the parts of each device in power and check them against the output's total.

    ngspice prints a total per device as well, but for the kit's compiled MOS models it does not
    equal the power sum of that device's own parts, so the parts are summed here.
    """
    names = {name for name, _ in entries}
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}
    power = {}
    for name, value in entries:
        if name in parents:
            continue
        owners = [parent for parent in parents if name.startswith(parent + "_")]
        device = max(owners, key=len) if owners else name
        power[device] = power.get(device, 0.0) + value ** 2
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"{where}: device parts sum to {summed!r} against a total of {total!r}")
    return {short_name(device): math.sqrt(value) for device, value in power.items()}


def short_name(device):
    parts = device.split(".")
    if len(parts) > 2 and parts[0] == "n":
        parts = parts[1:-1]
    return ".".join(parts)


def largest_devices(per_state, share, count=TOP_DEVICES):
    """Contribution of each device across the states, as a fraction of the period, largest first."""
    names = set()
    for devices in per_state:
        names.update(devices)
    combined = {name: share * rms([devices.get(name, 0.0) for devices in per_state])
                for name in names}
    return sorted(combined.items(), key=lambda item: (-item[1], item[0]))[:count]


def main():
    path = signoff_file("run.log")
    progress(f"jitter: reading {path}")
    figures = read_figures(path, figure_names())
    results = jitter_figures(figures)

    # Name the largest device contributions of each range
    for x in RANGES:
        share = results[f"jitter_{x}_share"]
        per_state = []
        for state in STATES:
            tag = f"{state}_{x}"
            listing = signoff_file(f"noise_devices_{tag}.txt")
            total, devices = read_devices(listing)
            printed = figures[f"jitter_err_{tag}"]
            if abs(total - printed) > ROUNDING * printed:
                raise MeasureError(f"{listing}: total {total!r} differs from "
                                   f"jitter_err_{tag} = {printed!r}")
            per_state.append(devices)
        listed = ", ".join(f"{name} {100 * value:.4f}%" for name, value in
                           largest_devices(per_state, share))
        progress(f"jitter: range {x.upper()}, band {results['jitter_band_low_hz']:.3g} Hz to "
                 f"{results[f'jitter_{x}_band_high_hz']:.3g} Hz, largest devices in the ramp and "
                 f"window output: {listed}")
    progress("jitter: these figures are estimates from .noise, not from a transient run")
    print_figures(results)


if __name__ == "__main__":
    run(main)
