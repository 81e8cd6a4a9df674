# Waveform and log readers

import math
import os
import re
import sys

import numpy as np


class MeasureError(ValueError):
    pass


class InputMissing(MeasureError):
    pass


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def _column_index(header, name, where):
    wanted = name.lower()
    exact = [i for i, column in enumerate(header) if column == wanted]
    if exact:
        if len(exact) > 1:
            raise MeasureError(f"{where}: column {name} appears more than once")
        return exact[0]

    # Accept v(x) for a bare x, since wrdata keeps the node voltage name
    wrapped = [i for i, column in enumerate(header) if column == f"v({wanted})"]
    if len(wrapped) == 1:
        return wrapped[0]
    if len(wrapped) > 1:
        raise MeasureError(f"{where}: column {name} appears more than once")
    raise MeasureError(f"{where}: no column {name} in header ({' '.join(header)})")


def _parse_float(token):
    try:
        return float(token)
    except ValueError:
        return None


def read_table(path, names):
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Find the header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")
    header_line, header = numbered[0]
    if any(_parse_float(token) is not None for token in header):
        raise MeasureError(f"{path}:{header_line}: header of column names missing")
    header = [token.lower() for token in header]
    indices = {name: _column_index(header, name, f"{path}:{header_line}") for name in names}

    # Parse the rows
    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} values where the header has {len(header)}")
        row = []
        for token in tokens:
            value = _parse_float(token)
            if value is None:
                raise MeasureError(f"{path}:{number}: '{token}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: '{token}' is not finite")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)

    # Check that time never runs back
    # ngspice can print two time points that round to the same text, so a tie is kept.
    if "time" in header:
        time = data[:, header.index("time")]
        steps = np.diff(time)
        if np.any(steps < 0):
            bad = int(np.argmax(steps < 0)) + 1
            raise MeasureError(
                f"{path}:{numbered[bad + 1][0]}: time runs back ({time[bad]!r})")

    return {name: data[:, index].copy() for name, index in indices.items()}


def read_figures(path, names):
    found = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name = match.group(1).lower()
            found.setdefault(name, []).append((number, match.group(2)))

    figures = {}
    for name in names:
        entries = found.get(name.lower())
        if not entries:
            raise MeasureError(f"{path}: figure {name} not found")
        values = set()
        for number, token in entries:
            value = _parse_float(token)
            if value is None or not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} = {token} is not a number")
            values.add(value)

        # Refuse a figure printed twice with different values, because a stale .meas looks the same
        if len(values) > 1:
            raise MeasureError(f"{path}: figure {name} has {len(values)} different values")
        figures[name] = values.pop()
    return figures


def crossings(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal arrays differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal contains NaN or infinity")

    # Mark samples at or above the level as high
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate between the two samples around each crossing
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def signoff_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputMissing("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise InputMissing(f"{path} not found")
    return path


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise InputMissing("SIGNOFF_VDD is not set")
    value = _parse_float(text)
    if value is None or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"SIGNOFF_VDD = {text} is not a positive voltage")
    return value


def print_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            lines.append(f"{name} = {int(value)}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"{name} = {value!r}")
    print("\n".join(lines))


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run(main):
    name = getattr(sys.modules.get("__main__"), "__spec__", None)
    label = name.name if name else "measure"
    try:
        main()
    except InputMissing as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        sys.exit(2)
    except (MeasureError, OSError) as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        sys.exit(1)
