# Fundamental peak in a receiver bandwidth

import argparse
import math
import os

import numpy as np

from measure.waves import InputMissing, MeasureError, print_figures, progress, run

# Receiver
# The filter is a Gaussian whose amplitude falls to half at RBW/2 either side of the tuning, because
# CISPR 16-1-1 gives the 9 kHz of band B at the -6 dB points. Its -3 dB width is RBW/sqrt(2), which
# is 6.36 kHz. The peak detector takes the largest envelope over every tuning and over the time in
# which the whole window (5 sigma, 208 us at 9 kHz, either side) lies inside the record.
RBW = 9e3
SAMPLE_RATE = 1e6

# Window and filter limits, in standard deviations of the Gaussian in time and in frequency
WINDOW_SIGMAS = 5
GAIN_SIGMAS = 6

# Tuning margin beyond the swept band, in RBW
MARGIN_RBWS = 3

# Tuning steps of the sweep and of the refinement, in RBW
SWEEP_STEP = 1 / 20
FINE_STEP = 1 / 400

# Time steps of the peak detector, in 1/RBW
SWEEP_TIME_STEP = 1 / 100
FINE_TIME_STEP = 1 / 400

CANDIDATES = 3

# A record of 7,000 edges at 4.00 MHz is read over its middle 1.33 ms, which is 5.95 profiles
PROFILE_CLOCKS = 896


def read_edges(path):
    if not os.path.isfile(path):
        raise InputMissing(f"{path} not found")
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Parse one time a line
    times = []
    numbers = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{text}' is not a time") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: '{text}' is not finite")
        times.append(value)
        numbers.append(number)
    if not times:
        raise MeasureError(f"{path}: no edge times")

    # Check that the times rise
    edges = np.array(times)
    steps = np.diff(edges)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{numbers[bad]}: time {times[bad]!r} s does not follow "
                           f"{times[bad - 1]!r} s")
    return edges


def check_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasureError("need at least two edge times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edge times contain NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not rise")
    return edges


def cell_means(edges, centre, rate, count):
    # Follow the phase of the fundamental
    # The phase gains one cycle from each rising edge to the next and is linear in between, so a
    # clock of constant period reads exactly 0 dB at any duty cycle.
    bounds = edges[0] + np.arange(count + 1) / rate
    points = np.union1d(edges[edges <= bounds[-1]], bounds)
    cycles = np.interp(points, edges, np.arange(len(edges), dtype=float))
    phase = 2 * np.pi * (cycles - centre * (points - edges[0]))

    # Integrate each straight piece exactly
    # Cell means are taken rather than point samples, so that the content near the clock harmonics
    # does not alias into the band. The droop of the cell mean is divided out in the filter.
    turn = np.diff(phase)
    pieces = np.diff(points) * np.exp(0.5j * (phase[1:] + phase[:-1])) * np.sinc(turn / (2 * np.pi))
    starts = np.searchsorted(points, bounds[:-1])
    return np.add.reduceat(pieces, starts) * rate


class Receiver:
    def __init__(self, edges, rbw_hz=RBW, sample_rate=SAMPLE_RATE):
        edges = check_edges(edges)
        if not rbw_hz > 0 or not sample_rate > 0:
            raise MeasureError("bandwidth and sample rate must be positive")
        self.rbw = rbw_hz
        self.rate = sample_rate

        # Shape the filter
        # The Gaussian of amplitude exp(-a f^2) is at -6 dB where a (RBW/2)^2 = ln 2.
        self.a = 4 * math.log(2) / rbw_hz ** 2
        self.sigma_f = 1 / math.sqrt(2 * self.a)
        self.sigma_t = math.sqrt(self.a / 2) / math.pi
        self.settle = WINDOW_SIGMAS * self.sigma_t

        # Check the record length
        self.start = edges[0]
        self.duration = edges[-1] - edges[0]
        need = 3 * self.settle
        if self.duration < need:
            raise MeasureError(
                f"record of {len(edges)} edges spans {self.duration * 1e6:.1f} us, need "
                f"{need * 1e6:.1f} us ({WINDOW_SIGMAS} sigma to settle at each end and "
                f"{WINDOW_SIGMAS} sigma to read)")
        self.centre = (len(edges) - 1) / self.duration
        self.read_span = self.duration - 2 * self.settle

        # Mix the phasor down about the mean frequency
        count = int(math.floor(self.duration * sample_rate))
        self.baseband = cell_means(edges, self.centre, sample_rate, count)
        self.offsets = (np.arange(count) + 0.5) / sample_rate

        # Pick the FFT length for the sweep step
        length = max(count, int(math.ceil(sample_rate / (SWEEP_STEP * rbw_hz))))
        self.length = 1 << (length - 1).bit_length()
        self.step = sample_rate / self.length
        self.reach = int(math.ceil(GAIN_SIGMAS * self.sigma_f / self.step))
        self.bins = np.arange(-self.reach, self.reach + 1)
        self.gain = np.exp(-self.a * (self.bins * self.step) ** 2)
        self.spectra = {}

        # Span the swept band
        periods = np.diff(edges)
        deviation = 1 / periods - self.centre
        low = deviation.min() - MARGIN_RBWS * rbw_hz
        high = deviation.max() + MARGIN_RBWS * rbw_hz
        self.check_offsets([low, high])
        self.sweep = np.arange(math.floor(low / self.step), math.ceil(high / self.step) + 1)

    def check_offsets(self, offsets):
        limit = self.rate / 2 - GAIN_SIGMAS * self.sigma_f
        worst = float(np.max(np.abs(offsets)))
        if worst > limit:
            raise MeasureError(
                f"tuning reaches {worst / 1e3:.1f} kHz from the centre, beyond the "
                f"{limit / 1e3:.1f} kHz that a sample rate of {self.rate / 1e6:g} MHz allows")

    # Keep one FFT for each fraction of a tuning step
    def spectrum(self, shift):
        key = round(shift, 6)
        if key not in self.spectra:
            mixed = self.baseband * np.exp(-2j * np.pi * shift * self.offsets)
            self.spectra[key] = np.fft.fft(mixed, self.length)
        return self.spectra[key]

    def points(self, time_step):
        count = int(math.ceil(self.length * self.rbw / (self.rate * time_step)))
        return max(1 << (count - 1).bit_length(), 2 * self.reach + 2)

    def envelopes(self, tunings, shift, points):
        spectrum = self.spectrum(shift)
        tunings = np.asarray(tunings)
        index = (tunings[:, None] + self.bins[None, :]) % self.length
        placed = np.zeros((len(tunings), points), dtype=complex)

        # Filter each tuning and undo the droop of the cell means
        droop = np.sinc(((tunings[:, None] + self.bins) * self.step + shift) / self.rate)
        placed[:, self.bins % points] = spectrum[index] * self.gain / droop
        envelope = np.abs(np.fft.ifft(placed, axis=1)) * (points / self.length)

        # Keep only the times that the whole window sees
        times = (np.arange(points) * self.length / points + 0.5) / self.rate
        valid = (times >= self.settle) & (times <= self.duration - self.settle)
        return envelope[:, valid], times[valid]

    def peaks(self, tunings, shift, time_step, chunk=128):
        points = self.points(time_step)
        found = np.empty(len(tunings))
        for first in range(0, len(tunings), chunk):
            envelope, _ = self.envelopes(tunings[first:first + chunk], shift, points)
            found[first:first + chunk] = envelope.max(axis=1)
        return found

    def levels(self, offsets_hz, time_step=FINE_TIME_STEP):
        offsets_hz = np.atleast_1d(np.asarray(offsets_hz, dtype=float))
        self.check_offsets(offsets_hz)
        tunings = np.round(offsets_hz / self.step).astype(int)
        shifts = offsets_hz - tunings * self.step
        found = np.empty(len(offsets_hz))
        for shift in np.unique(shifts):
            chosen = shifts == shift
            found[chosen] = self.peaks(tunings[chosen], shift, time_step)
        return found

    def sweep_levels(self):
        return self.sweep * self.step, self.peaks(self.sweep, 0.0, SWEEP_TIME_STEP)

    def peak(self, sweep=None):
        offsets, found = sweep if sweep is not None else self.sweep_levels()

        # Refine the best local maxima of the sweep
        inner = np.r_[True, found[1:] >= found[:-1]] & np.r_[found[:-1] >= found[1:], True]
        candidates = offsets[inner][np.argsort(found[inner])[::-1][:CANDIDATES]]
        reach = int(math.ceil(self.step / (FINE_STEP * self.rbw)))
        fine = np.arange(-reach, reach + 1) * (self.step / reach)
        best_level, best_offset = 0.0, 0.0
        for candidate in candidates:
            trial = candidate + fine
            levels = self.levels(trial)
            if levels.max() > best_level:
                best_level = float(levels.max())
                best_offset = float(trial[np.argmax(levels)])
        return best_level, best_offset


def tuning_sweep(edges, rbw_hz=RBW, sample_rate=SAMPLE_RATE):
    """Reading against tuning, as tuning frequencies in Hz and levels in dB below the tone."""
    receiver = Receiver(edges, rbw_hz, sample_rate)
    offsets, found = receiver.sweep_levels()
    return receiver.centre + offsets, 20 * np.log10(found)


def level_db(edges, tunings_hz, rbw_hz=RBW, sample_rate=SAMPLE_RATE):
    """Peak reading in dB against the unmodulated tone at each tuning frequency in Hz."""
    receiver = Receiver(edges, rbw_hz, sample_rate)
    offsets = np.atleast_1d(np.asarray(tunings_hz, dtype=float)) - receiver.centre
    return 20 * np.log10(receiver.levels(offsets))


def peak_reading(edges, rbw_hz=RBW, sample_rate=SAMPLE_RATE):
    receiver = Receiver(edges, rbw_hz, sample_rate)
    level, offset = receiver.peak()
    return {
        "peak_reduction_db": -20 * math.log10(level),
        "spectrum_centre_mhz": receiver.centre / 1e6,
        "peak_tuning_mhz": (receiver.centre + offset) / 1e6,
    }


def peak_reduction_db(edges, rbw_hz=RBW, sample_rate=SAMPLE_RATE):
    return peak_reading(edges, rbw_hz, sample_rate)["peak_reduction_db"]


def write_sweep(path, tunings, levels, centre):
    with open(path, "w") as handle:
        handle.write("tuning_mhz,offset_khz,level_db\n")
        for tuning, level in zip(tunings, levels):
            handle.write(f"{tuning / 1e6:.6f},{(tuning - centre) / 1e3:.3f},{level:.4f}\n")


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.spectrum",
        description="Fundamental peak of a clock in a 9 kHz Gaussian filter with a peak detector")
    parser.add_argument("edges", help="rising-edge times in seconds, one a line")
    parser.add_argument("--csv", help="write the reading against tuning to this file")
    parser.add_argument("--rbw", type=float, default=RBW, help="-6 dB bandwidth in Hz")
    arguments = parser.parse_args()

    # Read the record
    progress(f"spectrum: reading {arguments.edges}")
    edges = read_edges(arguments.edges)
    receiver = Receiver(edges, arguments.rbw)
    periods = receiver.read_span * receiver.centre / PROFILE_CLOCKS
    progress(f"spectrum: {len(edges)} edges at {receiver.centre / 1e6:.4f} MHz, reading "
             f"{receiver.read_span * 1e6:.0f} us ({periods:.1f} profiles of {PROFILE_CLOCKS} "
             f"clocks) after {receiver.settle * 1e6:.0f} us to settle")

    # Sweep and find the peak
    progress(f"spectrum: sweeping {len(receiver.sweep)} tunings in a "
             f"{arguments.rbw / 1e3:g} kHz Gaussian filter")
    offsets, found = receiver.sweep_levels()
    level, offset = receiver.peak((offsets, found))
    if arguments.csv:
        write_sweep(arguments.csv, receiver.centre + offsets, 20 * np.log10(found),
                    receiver.centre)
        progress(f"spectrum: wrote {arguments.csv}")
    print_figures({
        "peak_reduction_db": -20 * math.log10(level),
        "spectrum_centre_mhz": receiver.centre / 1e6,
        "peak_tuning_mhz": (receiver.centre + offset) / 1e6,
    })


if __name__ == "__main__":
    run(main)
