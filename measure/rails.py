# Bias line check against the rails

import numpy as np

from measure.waves import MeasureError

# A gate line may sit a few millivolts past a rail only through solver tolerance
TOLERANCE = 0.005


def check_rails(lines, vdd):
    """Raise when any filtered bias line lies outside vss to vdd, and return the extremes."""
    if not lines:
        raise MeasureError("no bias lines to check")
    extremes = {}
    for name, values in lines.items():
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"bias line {name} has no finite value")
        low, high = float(values.min()), float(values.max())
        if low < -TOLERANCE or high > vdd + TOLERANCE:
            raise MeasureError(
                f"bias line {name} spans {low:.4g} to {high:.4g} V, outside the rails 0 to {vdd:.4g} V;"
                " the operating point is false")
        extremes[name] = (low, high)
    return extremes
