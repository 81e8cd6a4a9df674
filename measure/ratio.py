# Ramp currents against the ladder current

import numpy as np

from measure.bias_lines import LINES, check_rails
from measure.waves import (MeasureError, print_figures, progress, read_table, run, signoff_file,
                           supply_voltage)

STATES = [(0, 0), (1, 0), (0, 1), (1, 1)]


def by_state(table):
    # Each of the four selector states exactly once
    tap = np.asarray(table["tap"], dtype=float)
    charge = np.asarray(table["charge"], dtype=float)
    states = list(zip(np.rint(tap).astype(int).tolist(), np.rint(charge).astype(int).tolist()))
    if len(tap) != len(STATES) or sorted(states) != sorted(STATES) \
            or np.any(np.abs(tap - np.rint(tap)) > 1e-6) \
            or np.any(np.abs(charge - np.rint(charge)) > 1e-6):
        raise MeasureError(f"need tap and charge at 0 and 1 once each, got {states}")
    return {state: index for index, state in enumerate(states)}


def ratio_figures(table, vdd):
    row = by_state(table)
    i_lad = np.asarray(table["i_lad"], dtype=float)
    i_osc = np.asarray(table["i_osc"], dtype=float)
    i_ramp = np.asarray(table["i_ramp"], dtype=float)
    if np.any(i_lad <= 0) or np.any(i_osc <= 0):
        raise MeasureError("ladder or oscillator current is not positive")

    # The bench sinks the charge current and sources the discharge current
    ratios = {}
    for (tap, charge), index in row.items():
        current = -i_ramp[index] if charge else i_ramp[index]
        name = ("charge" if charge else "discharge") + ("_hi" if tap else "_lo")
        if current <= 0:
            raise MeasureError(f"{name} current {current!r} A has the wrong sign")
        ratios[name] = current / i_lad[index]

    # Each ramp takes its time from the mean current between the thresholds
    charge = (ratios["charge_hi"] + ratios["charge_lo"]) / 2
    discharge = (ratios["discharge_hi"] + ratios["discharge_lo"]) / 2
    ramp = 2 / (1 / charge + 1 / discharge)

    figures = {
        "osc_ratio": float(np.mean(i_osc / i_lad)),
        "charge_hi_ratio": ratios["charge_hi"],
        "charge_lo_ratio": ratios["charge_lo"],
        "discharge_hi_ratio": ratios["discharge_hi"],
        "discharge_lo_ratio": ratios["discharge_lo"],
        "ramp_ratio": ramp,
        "ramp_error_pct": 100 * (ramp - 1),
        "i_lad_ua": float(np.mean(i_lad)) * 1e6,
    }
    figures.update(check_rails(table, vdd))
    return figures


def main():
    path = signoff_file("ratio.dat")
    vdd = supply_voltage()
    progress(f"ratio: reading {path}")
    table = read_table(path, ["tap", "charge", "i_lad", "i_osc", "i_ramp"] + list(LINES))
    print_figures(ratio_figures(table, vdd))


if __name__ == "__main__":
    run(main)
