# Comparator offsets and ramp current ratios

import numpy as np

from measure.rails import check_rails
from measure.waves import (MeasureError, crossings, print_figures, progress, read_table, run,
                           signoff_file, supply_voltage)

BIAS_LINES = {
    "xbias.pbf": "pbf",
    "vsrc": "vsrc",
    "vsnk": "vsnk",
    "xbias.vsrcd": "vsrcd",
    "xbias.vsnkd": "vsnkd",
}
TAPS = ["vh", "vl"]
STATES = [(0, 0), (1, 0), (0, 1), (1, 1)]


def trip_point(sweep, output, vdd, rising, name):
    points = crossings(sweep, output, vdd / 2, rising=rising)
    if len(points) != 1:
        raise MeasureError(f"{name}: output crosses mid-supply {len(points)} times, need 1")
    return float(points[0])


def trip_figures(table, vdd):
    sweep = np.asarray(table["cin"], dtype=float)
    if len(sweep) < 2 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("comparator input does not rise at every sweep point")
    trip_hi = trip_point(sweep, table["hi"], vdd, True, "comp_hi")
    trip_lo = trip_point(sweep, table["lo"], vdd, False, "comp_lo")

    # Take each tap at its own comparator's trip
    vh = float(np.interp(trip_hi, sweep, table["vh"]))
    vl = float(np.interp(trip_lo, sweep, table["vl"]))
    tap_window = vh - vl
    if tap_window <= 0:
        raise MeasureError(f"tap window {tap_window!r} V is not positive")
    i_lad = float(np.mean(table["i_lad"]))
    if i_lad <= 0:
        raise MeasureError(f"ladder current {i_lad!r} A is not positive")
    window = trip_hi - trip_lo

    return {
        "trip_hi_v": trip_hi,
        "trip_lo_v": trip_lo,
        "offset_hi_mv": 1e3 * (trip_hi - vh),
        "offset_lo_mv": 1e3 * (trip_lo - vl),
        "window_mv": 1e3 * window,
        "tap_window_mv": 1e3 * tap_window,
        "window_error_pct": 100 * (window / tap_window - 1),
        "r_w_kohm": tap_window / i_lad / 1e3,
    }


def state_rows(table):
    tap = np.asarray(table["tap"], dtype=float)
    charge = np.asarray(table["charge"], dtype=float)
    states = list(zip(np.rint(tap).astype(int).tolist(), np.rint(charge).astype(int).tolist()))
    if len(tap) != len(STATES) or sorted(states) != sorted(STATES) \
            or np.any(np.abs(tap - np.rint(tap)) > 1e-6) \
            or np.any(np.abs(charge - np.rint(charge)) > 1e-6):
        raise MeasureError(f"need tap and charge at 0 and 1 once each, got {states}")
    return {state: index for index, state in enumerate(states)}


def ratio_figures(table):
    rows = state_rows(table)
    i_lad = np.asarray(table["i_lad"], dtype=float)
    i_osc = np.asarray(table["i_osc"], dtype=float)
    i_ramp = np.asarray(table["i_ramp"], dtype=float)
    if np.any(i_lad <= 0) or np.any(i_osc <= 0):
        raise MeasureError("ladder or oscillator current is not positive")

    # Sign the ramp current, which the bench sinks while charging and sources while discharging
    currents = {}
    for (tap, charge), index in rows.items():
        current = -i_ramp[index] if charge else i_ramp[index]
        name = ("charge" if charge else "discharge") + ("_hi" if tap else "_lo")
        if current <= 0:
            raise MeasureError(f"{name} current {current!r} A has the wrong sign")
        currents[name] = current

    # Average each ramp over its two thresholds, and both ramps as the period sees them
    osc = float(np.mean(i_osc))
    lad = float(np.mean(i_lad))
    charge = (currents["charge_hi"] + currents["charge_lo"]) / 2
    discharge = (currents["discharge_hi"] + currents["discharge_lo"]) / 2
    ramp = 2 / (1 / charge + 1 / discharge)

    return {
        "osc_error_pct": 100 * (osc / lad - 1),
        "charge_error_pct": 100 * (charge / osc - 1),
        "discharge_error_pct": 100 * (discharge / osc - 1),
        "ramp_error_pct": 100 * (ramp / lad - 1),
        "i_lad_ua": 1e6 * lad,
    }


def period_error(window_error_pct, ramp_error_pct):
    """Relative change of the ramp time 2 C window / I_ramp, in percent."""
    return 100 * ((1 + window_error_pct / 100) / (1 + ramp_error_pct / 100) - 1)


def bias_figures(trip, ratio, vdd):
    lines = {name: np.concatenate([trip[column], ratio[column]])
             for column, name in BIAS_LINES.items()}
    extremes = check_rails(lines, vdd)
    figures = {}
    for name, (low, high) in extremes.items():
        progress(f"match: {name} from {low:.4f} to {high:.4f} V")
        figures[f"bias_{name}_v"] = low
    return figures


def match_figures(trip, ratio, vdd):
    figures = bias_figures(trip, ratio, vdd)
    figures.update(trip_figures(trip, vdd))
    figures.update(ratio_figures(ratio))
    figures["period_error_pct"] = period_error(figures["window_error_pct"],
                                               figures["ramp_error_pct"])
    return figures


def main():
    vdd = supply_voltage()
    trip_path = signoff_file("trip.dat")
    ratio_path = signoff_file("ratio.dat")
    progress(f"match: reading {trip_path} and {ratio_path}")
    trip = read_table(trip_path, ["cin", "hi", "lo", "i_lad"] + TAPS + list(BIAS_LINES))
    ratio = read_table(ratio_path, ["tap", "charge", "i_lad", "i_osc", "i_ramp"] + list(BIAS_LINES))
    print_figures(match_figures(trip, ratio, vdd))


if __name__ == "__main__":
    run(main)
