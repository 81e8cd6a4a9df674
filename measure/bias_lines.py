# Filtered bias lines against the rails

import numpy as np

from measure.waves import MeasureError

# Gate lines and ladder taps, with the figure name of each
LINES = {
    "xbias.pbf": "pbf_v",
    "vsrc": "vsrc_v",
    "vsnk": "vsnk_v",
    "xbias.vsrcd": "vsrcd_v",
    "xbias.vsnkd": "vsnkd_v",
    "vh": "vh_v",
    "vl": "vl_v",
}
TOLERANCE = 1e-3


def check_rails(table, vdd):
    figures = {}
    for column, figure in LINES.items():
        values = np.asarray(table[column], dtype=float)
        low, high = float(values.min()), float(values.max())

        # A false DC solution shows as a gate line beyond a rail
        if low < -TOLERANCE or high > vdd + TOLERANCE:
            raise MeasureError(
                f"{column} runs from {low!r} to {high!r} V, outside the rails 0 and {vdd!r} V")
        figures[figure] = float(values[0])
    return figures
