# Real-number model bench

import glob
import math
import os
import shutil
import subprocess
import sys

import numpy as np

from measure import spectrum
from measure.rails import check_rails
from measure.waves import (InputMissing, MeasureError, crossings, print_figures, progress,
                           read_figures, read_table, run, supply_voltage)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = {name: os.path.join(ROOT, "benches", f"model_{name}.sp") for name in ("dc", "tran", "delay")}
MODEL_SOURCES = ["model/model_run.sv", "model/dither_model.sv", "model/osc_model.sv", "rtl/ctrl.sv"]

DIRECTIONS = ("charge", "discharge")
ARRAYS = ("src", "snk")
LEVELS = ("low", "mid", "high")
AC_LEVELS = 5
AC_FREQUENCY = 1e6
CODES = 8

# Periods of the code-0 transients that are averaged, the last ones of each run
# Range A starts with a range-B ramp, after which the C_B plate settles over about ten periods.
MEASURED_A = 4
MEASURED_B = 2

# Profile periods of the model's clock read by the spectrum
# The receiver is a Gaussian filter of 9 kHz at its -6 dB points and a peak detector, which reads
# the six profiles less 208 us at each end (measure/spectrum.py).
PROFILES = 6


def effective_current(low, mid, high):
    """Current that crosses the window in the same time, by Simpson's rule on 1/I."""
    currents = np.array([low, mid, high], dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError(f"ramp currents {currents.tolist()} are not all positive")
    return 1.0 / ((1.0 / currents[0] + 4.0 / currents[1] + 1.0 / currents[2]) / 6.0)


def capacitance(admittance, frequency):
    """Capacitance of a node driven by a bench source whose current is the complex admittance."""
    # A source that drives a capacitor carries -jwC, since ngspice counts current into its + pin
    value = -complex(admittance).imag / (2 * math.pi * frequency)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"admittance {admittance!r} at {frequency!r} Hz is not capacitive")
    return value


def sweep_currents(path, sign):
    """Ramp current per code from one DC sweep, as a positive magnitude."""
    table = read_table(path, ["v-sweep", "i(vramp)"])
    codes = table["v-sweep"]
    if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise MeasureError(f"{path}: sweep does not hold codes 0 to {CODES - 1}")

    # The bench source takes the ramp current, so charging reads positive and discharging negative
    current = sign * table["i(vramp)"]
    if np.any(current <= 0):
        raise MeasureError(f"{path}: ramp current has the wrong sign")
    return current


def ramp_currents(folder):
    currents = {}
    for direction, sign in zip(DIRECTIONS, (1.0, -1.0)):
        for array in ARRAYS:
            levels = [sweep_currents(os.path.join(folder, f"{direction}_{array}_{level}.dat"), sign)
                      for level in LEVELS]
            currents[direction, array] = np.array(
                [effective_current(*(level[code] for level in levels)) for code in range(CODES)])
    return currents


def admittance(path):
    """Frequency and complex current of a one-point AC run written by wrdata."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]

    # wrdata writes a complex vector as two columns of one name, real then imaginary
    if not rows or rows[0] != ["frequency", "i(vramp)", "i(vramp)"]:
        raise MeasureError(f"{path}: header is not frequency, i(vramp), i(vramp)")
    if len(rows) != 2 or len(rows[1]) != 3:
        raise MeasureError(f"{path}: need one row of frequency, real and imaginary current")
    try:
        values = [float(token) for token in rows[1]]
    except ValueError:
        raise MeasureError(f"{path}: row {' '.join(rows[1])} is not numeric") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: row holds a value that is not finite")
    return values[0], complex(values[1], values[2])


def ramp_capacitance(folder, name):
    values = []
    for level in range(1, AC_LEVELS + 1):
        path = os.path.join(folder, f"ac_{name}_{level}.dat")
        frequency, current = admittance(path)
        if abs(frequency - AC_FREQUENCY) > 1e-3 * AC_FREQUENCY:
            raise MeasureError(f"{path}: frequency {frequency!r} Hz, need {AC_FREQUENCY!r}")
        values.append(capacitance(current, frequency))
    return float(np.mean(values))


def clock_frequency(time, clock, vdd, measured, name):
    """Mean frequency of the last periods of a clock waveform, at most measured of them."""
    # The first edge ends the range-B ramp after en and is never counted. A clock far off its
    # range gives fewer periods, and is still measured, so that the agreement row reads it.
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < 3:
        raise MeasureError(f"{name}: {len(edges)} rising edges, need at least 3")
    counted = min(measured, len(edges) - 2)
    return counted / (edges[-1] - edges[-1 - counted])


def agreement_pct(model, transistors):
    if not (model > 0 and transistors > 0):
        raise MeasureError(f"frequencies {model!r} and {transistors!r} must be positive")
    return 100.0 * abs(model - transistors) / transistors


def ramp_current(currents, direction, src, snk):
    """Ramp current of one direction at a source and a sink code, as the model combines them."""
    table_src, table_snk = currents[direction, "src"], currents[direction, "snk"]
    return table_src[src] + table_snk[snk] - (table_src[0] + table_snk[0]) / 2


def delay_fit(fast, slow, slope_fast, slope_slow, name):
    """Delay and overdrive of t_d = delay + overdrive / slope, through two slopes."""
    if not (slope_fast > slope_slow > 0):
        raise MeasureError(f"{name}: slopes {slope_fast!r} and {slope_slow!r} V/s are not in order")
    for value in (fast, slow):
        if not 0 < value < 100e-9:
            raise MeasureError(f"{name}: delay {value!r} s is outside 0 to 100 ns")
    overdrive = (slow - fast) / (1 / slope_slow - 1 / slope_fast)
    return fast - overdrive / slope_fast, overdrive


def parameter_lines(window, currents, caps, delays):
    lines = ["# Model parameters from the block runs of the model bench at this corner",
             f"cap_a {caps['a']:.9e}", f"cap_b {caps['b']:.9e}",
             f"v_high {window[0]:.9e}", f"v_low {window[1]:.9e}"]
    for direction in DIRECTIONS:
        for array in ARRAYS:
            for code in range(CODES):
                lines.append(f"{direction}_{array}{code} {currents[direction, array][code]:.9e}")
    for name in ("hi_a", "lo_a", "hi_b", "lo_b"):
        lines.append(f"delay_{name} {delays[name][0]:.9e}")
        lines.append(f"overdrive_{name} {delays[name][1]:.9e}")
    return lines


# Simulator runs

def spice_init(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise InputMissing("PDK_ROOT is not set")
    models = sorted(glob.glob(os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not models:
        raise InputMissing(f"no compiled device models under {kit}/ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {model}" for model in models]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_deck(folder, name, header, netlist, parameters=None):
    with open(DECKS[name]) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    if parameters:
        lines.append(".param " + " ".join(f"{key}={value:.9e}" for key, value in parameters.items()))
    path = os.path.join(folder, f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body.replace("$ROOT", ROOT))
    return path


def start_spice(folder, deck):
    log = open(os.path.splitext(deck)[0] + ".log", "w")
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT, env=env)
    return process, log


def finish_spice(process, log, name):
    code = process.wait()
    log.close()
    with open(log.name, errors="replace") as handle:
        text = handle.read()
    if code != 0:
        raise MeasureError(f"ngspice {name} run exited with {code}, see {log.name}")
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise MeasureError(f"ngspice {name} run reports '{marker}', see {log.name}")
    return log.name


def run_model(folder, params):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise InputMissing(f"{tool} not found")
    binary = os.path.join(folder, "model_run.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_run", "-o", binary]
                   + sources, check=True)
    edges = os.path.join(folder, "model_edges.txt")
    log = os.path.join(folder, "model_run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+edges={edges}",
                                 f"+profiles={PROFILES}"], stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"model run exited with {result.returncode}, see {log}")
    figures = read_figures(log, ["model_fcenter_a_mhz", "model_fcenter_b_mhz", "model_clocks"])
    return figures, edges


def measure_corner(folder, header, netlist, vdd, tran):
    dc = start_spice(folder, write_deck(folder, "dc", header, netlist))

    # Take the window, the currents and the capacitances
    dc_log = finish_spice(*dc, "DC and AC")
    levels = read_figures(dc_log, ["v_high", "v_low", "rail_pbf", "rail_vsrc", "rail_vsnk"])
    check_rails({name: levels[name] for name in ("rail_pbf", "rail_vsrc", "rail_vsnk")}, vdd)
    window = (levels["v_high"], levels["v_low"])
    if not window[0] > window[1] > 0:
        raise MeasureError(f"thresholds {window!r} V are not in order above ground")
    currents = ramp_currents(folder)
    caps = {}
    for name in ("a", "b"):
        charge = ramp_capacitance(folder, f"{name}_charge")
        discharge = ramp_capacitance(folder, f"{name}_discharge")
        progress(f"model: range {name.upper()} ramp {1e12 * charge:.4f} pF charging, "
                 f"{1e12 * discharge:.4f} pF discharging")
        caps[name] = (charge + discharge) / 2

    # Run the delays at the slopes of codes +7 and -7 in each range
    progress("model: running the threshold delays")
    slopes = {}
    for name in ("a", "b"):
        for speed, src, snk in (("fast", 7, 0), ("slow", 0, 7)):
            for way, direction in (("up", "charge"), ("down", "discharge")):
                slopes[f"slope_{name}_{way}_{speed}"] = (
                    ramp_current(currents, direction, src, snk) / caps[name])
    delay_deck = write_deck(folder, "delay", header, netlist,
                            dict(slopes, v_high=window[0], v_low=window[1]))
    delay_log = finish_spice(*start_spice(folder, delay_deck), "delay")
    measured = read_figures(delay_log, [f"delay_{side}_{name}_{speed}" for side in ("hi", "lo")
                                        for name in ("a", "b") for speed in ("fast", "slow")])
    delays = {}
    for side, way in (("hi", "up"), ("lo", "down")):
        for name in ("a", "b"):
            key = f"{side}_{name}"
            delays[key] = delay_fit(measured[f"delay_{key}_fast"], measured[f"delay_{key}_slow"],
                                    slopes[f"slope_{name}_{way}_fast"],
                                    slopes[f"slope_{name}_{way}_slow"], f"delay_{key}")

    # Delays at the slopes of code 0, for the report
    code0_delays = {}
    for side, direction in (("hi", "charge"), ("lo", "discharge")):
        for name in ("a", "b"):
            delay, overdrive = delays[f"{side}_{name}"]
            slope = ramp_current(currents, direction, 0, 0) / caps[name]
            code0_delays[f"{side}_{name}"] = delay + overdrive / slope

    # Write the parameters and run the model
    params = os.path.join(folder, "model_params.txt")
    with open(params, "w") as handle:
        handle.write("\n".join(parameter_lines(window, currents, caps, delays)) + "\n")
    progress("model: running the real-number model")
    model, edges_path = run_model(folder, params)
    reduction = spectrum.peak_reduction_db(spectrum.read_edges(edges_path))

    # Compare code 0 with the transistors
    tran_log = finish_spice(*tran, "code-0 transient")
    frequencies = {}
    for name, periods in (("a", MEASURED_A), ("b", MEASURED_B)):
        table = read_table(os.path.join(folder, f"tran_{name}.dat"), ["time", "clk"])
        frequencies[name] = clock_frequency(table["time"], table["clk"], vdd, periods,
                                            f"range {name.upper()}") / 1e6
    f_a, f_b = frequencies["a"], frequencies["b"]
    progress(f"model: transient log {tran_log}")
    print_figures({
        "fcenter_error_a_pct": agreement_pct(model["model_fcenter_a_mhz"], f_a),
        "fcenter_error_b_pct": agreement_pct(model["model_fcenter_b_mhz"], f_b),
        "peak_reduction_db": reduction,
        "model_fcenter_a_mhz": model["model_fcenter_a_mhz"],
        "model_fcenter_b_mhz": model["model_fcenter_b_mhz"],
        "tran_fcenter_a_mhz": f_a,
        "tran_fcenter_b_mhz": f_b,
        "cap_a_pf": 1e12 * caps["a"],
        "cap_b_pf": 1e12 * caps["b"],
        "window_mv": 1e3 * (window[0] - window[1]),
        **{f"delay_{key}_ns": 1e9 * value for key, value in code0_delays.items()},
    })


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist)):
        if not value:
            raise InputMissing(f"{name} is not set")
        if not os.path.exists(value):
            raise InputMissing(f"{value} not found")
    vdd = supply_voltage()
    spice_init(folder)

    # Start the code-0 transients beside the DC and AC run
    progress("model: starting the code-0 transients and the DC and AC run")
    tran = start_spice(folder, write_deck(folder, "tran", header, netlist))
    try:
        measure_corner(folder, header, netlist, vdd, tran)
    finally:
        # Stop the transients if a step before them failed
        if tran[0].poll() is None:
            tran[0].kill()
            tran[0].wait()
        tran[1].close()


if __name__ == "__main__":
    run(main)
