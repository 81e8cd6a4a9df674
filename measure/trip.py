# Comparator trip points and window

import numpy as np

from measure.bias_lines import LINES, check_rails
from measure.waves import (MeasureError, crossings, print_figures, progress, read_table, run,
                           signoff_file, supply_voltage)


def trip_point(ramp, output, vdd, rising, name):
    points = crossings(ramp, output, vdd / 2, rising=rising)
    if len(points) != 1:
        raise MeasureError(f"{name}: output crosses mid-supply {len(points)} times, need 1")
    return float(points[0])


def trip_figures(table, vdd):
    ramp = table["ramp"]
    if np.any(np.diff(ramp) <= 0):
        raise MeasureError("ramp does not rise at every sweep point")
    trip_hi = trip_point(ramp, table["hi"], vdd, True, "comp_hi")
    trip_lo = trip_point(ramp, table["lo"], vdd, False, "comp_lo")
    vh = float(np.interp(trip_hi, ramp, table["vh"]))
    vl = float(np.interp(trip_lo, ramp, table["vl"]))

    i_lad = float(np.mean(table["i_lad"]))
    if i_lad <= 0:
        raise MeasureError(f"ladder current {i_lad!r} A is not positive")
    window = trip_hi - trip_lo
    tap_window = vh - vl
    if tap_window <= 0:
        raise MeasureError(f"tap window {tap_window!r} V is not positive")

    figures = {
        "trip_hi_v": trip_hi,
        "trip_lo_v": trip_lo,
        "offset_hi_mv": 1e3 * (trip_hi - vh),
        "offset_lo_mv": 1e3 * (trip_lo - vl),
        "window_mv": 1e3 * window,
        "tap_window_mv": 1e3 * tap_window,
        "window_error_pct": 100 * (window / tap_window - 1),
        "r_w_kohm": tap_window / i_lad / 1e3,
    }
    figures.update(check_rails(table, vdd))
    return figures


def main():
    path = signoff_file("trip.dat")
    vdd = supply_voltage()
    progress(f"trip: reading {path}")
    table = read_table(path, ["ramp", "hi", "lo", "i_lad"] + list(LINES))
    print_figures(trip_figures(table, vdd))


if __name__ == "__main__":
    run(main)
