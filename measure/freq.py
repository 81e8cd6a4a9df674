# Centre frequency and peak deviation

from measure.waves import (MeasureError, crossings, print_figures, progress, read_table, run,
                           signoff_file, supply_voltage)

SKIP_EDGES = 3
MIN_PERIODS = 4
COLUMNS = ["time", "clk0", "clkp", "clkm"]


def frequency(t, v, vdd, name="clock"):
    edges = crossings(t, v, vdd / 2, rising=True)

    # Drop start-up edges
    kept = edges[SKIP_EDGES:]
    periods = len(kept) - 1
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"{name}: {len(edges)} rising edges, need {SKIP_EDGES + MIN_PERIODS + 1}")
    return periods / (kept[-1] - kept[0])


def deviation(t, clk0, clkp, clkm, vdd):
    f0 = frequency(t, clk0, vdd, "clk0")
    f_up = frequency(t, clkp, vdd, "clkp")
    f_down = frequency(t, clkm, vdd, "clkm")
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
    print_figures(deviation(table["time"], table["clk0"], table["clkp"], table["clkm"], vdd))


if __name__ == "__main__":
    run(main)
