# Centre frequency and peak deviation

from measure.waves import (MeasureError, crossings, print_figures, progress, read_table, run,
                           signoff_file, supply_voltage)

START_SKIP = 3
CHANGE_SKIP = 2
MEASURED = 4
COLUMNS = ["time", "clk", "srcs", "snks"]

# The source bits may fall a little after the sink bits rise, never later than this
HANDOVER = 10e-9


def code_changes(t, srcs, snks, vdd):
    src_rise = crossings(t, srcs, vdd / 2, rising=True)
    src_fall = crossings(t, srcs, vdd / 2, rising=False)
    snk_rise = crossings(t, snks, vdd / 2, rising=True)
    snk_fall = crossings(t, snks, vdd / 2, rising=False)

    # Check the sequence 0, +7, -7
    if len(src_rise) != 1 or len(src_fall) != 1 or len(snk_rise) != 1 or len(snk_fall) != 0:
        raise MeasureError(
            f"code drive: source bits rise {len(src_rise)} and fall {len(src_fall)} times, "
            f"sink bits rise {len(snk_rise)} and fall {len(snk_fall)} times, "
            "need once, once, once and never")
    up, down = src_rise[0], snk_rise[0]
    if not up < down or abs(src_fall[0] - down) > HANDOVER:
        raise MeasureError(
            f"code drive: +7 at {up!r} s, -7 at {down!r} s and source off at {src_fall[0]!r} s "
            "are not in the order 0, +7, -7")
    return up, down


def frequency(edges, start, end, skip, name):
    # Count the last whole periods before the next change
    # A change of code or the start-up moves the plate reference of C_B, which settles over a few
    # periods, so the periods just after a change are never counted.
    kept = edges[(edges > start) & (edges < end)]
    need = skip + MEASURED + 1
    if len(kept) < need:
        raise MeasureError(f"{name}: {len(kept)} rising edges, need {need}")
    first, last = kept[-MEASURED - 1], kept[-1]
    return MEASURED / (last - first)


def deviation(t, clk, srcs, snks, vdd):
    up, down = code_changes(t, srcs, snks, vdd)
    edges = crossings(t, clk, vdd / 2, rising=True)
    f0 = frequency(edges, t[0], up, START_SKIP, "code 0")
    f_up = frequency(edges, up, down, CHANGE_SKIP, "code +7")
    f_down = frequency(edges, down, t[-1], CHANGE_SKIP, "code -7")
    return {
        "fcenter_mhz": f0 / 1e6,
        "f_up_mhz": f_up / 1e6,
        "f_down_mhz": f_down / 1e6,
        "dev_up_pct": 100 * (f_up / f0 - 1),
        "dev_down_pct": 100 * (1 - f_down / f0),
    }


def main():
    path = signoff_file("freq.dat")
    vdd = supply_voltage()
    progress(f"freq: reading {path}")
    table = read_table(path, COLUMNS)
    print_figures(deviation(table["time"], table["clk"], table["srcs"], table["snks"], vdd))


if __name__ == "__main__":
    run(main)
