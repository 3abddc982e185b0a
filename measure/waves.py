"""Reading ngspice wrdata files and measuring over whole ring periods."""
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """The waveform cannot give the figure asked for."""


def finite_table(rows, path):
    """Rows of number strings as a float array; fails on text, nan or inf."""
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def load_wrdata(path, names):
    """Read a wrdata file written with one vector per name; return a dict.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. Every time column must agree and rise, and every value
    must be finite.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    width = 2 * len(names)
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path} line {number}: {len(row)} columns, expected {width}")
    data = finite_table(rows, path)
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def rising_edges(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def interpolate(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, signal))


def integral(time, signal, start, end):
    """Trapezoidal integral of signal from start to end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the waveform")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([interpolate(time, signal, start)], signal[inside],
                             [interpolate(time, signal, end)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def average(time, signal, start, end):
    return integral(time, signal, start, end) / (end - start)


def periods_before(edges, moment, count):
    """The last `count` whole periods that end at or before moment."""
    done = edges[edges <= moment]
    if len(done) < count + 1:
        raise MeasureError(f"only {max(len(done) - 1, 0)} whole periods before "
                           f"{moment:.4g} s, {count} needed")
    return float(done[-count - 1]), float(done[-1])


def last_periods(edges, count):
    return periods_before(edges, edges[-1] if len(edges) else -math.inf, count)


def peak_to_peak(time, signal, start, end):
    """Largest minus smallest value of signal from start to end, ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the waveform")
    inside = signal[(time > start) & (time < end)]
    values = np.concatenate(([interpolate(time, signal, start), interpolate(time, signal, end)],
                             inside))
    return float(np.max(values) - np.min(values))


def efficiency_pct(waves, start, end, storage):
    """Output over input energy from start to end, with the stored-energy change of
    the storage capacitor added to the output."""
    time = waves["time"]
    energy_in = integral(time, waves["vin"] * waves["iin"], start, end)
    energy_out = integral(time, waves["vout"] * waves["iout"], start, end)
    vout_start = interpolate(time, waves["vout"], start)
    vout_end = interpolate(time, waves["vout"], end)
    energy_out += 0.5 * storage * (vout_end ** 2 - vout_start ** 2)
    if energy_in <= 0:
        raise MeasureError(f"input energy {energy_in:.3g} J is not positive")
    return 100.0 * energy_out / energy_in


def ratio(waves, start, end):
    time = waves["time"]
    return average(time, waves["vout"], start, end) / average(time, waves["vin"], start, end)


def step_deviation_pct(waves, edges, reference, periods, group):
    """Largest deviation of VOUT/VIN from reference, averaged over each group of ring
    periods (one comparator period), over the last `periods` ring periods."""
    start, _ = last_periods(edges, periods)
    marks = edges[edges >= start]
    worst = 0.0
    for first in range(0, periods, group):
        value = ratio(waves, marks[first], marks[first + group])
        worst = max(worst, abs(value - reference) / reference * 100.0)
    return worst


def vcon_drift(time, vcon, pulse, edges, start, group):
    """Drift of VCON between pump pulses against the pump's step.

    VCON is read at the ring edges given from start on, so every reading is at the same
    ring phase and the coupling of the ring edges into VCON cancels; the edges should lie
    away from the pulses, which begin on the rising tap edge. A ring period is a
    pulse period when pulse (UP or DN over VB) passes 0.5 anywhere in it, and quiet
    otherwise. The drift rate is the median over the quiet periods; the step is the median
    over the pulse periods of the change less that drift. Returns the drift over one
    comparator period (group ring periods of median length) and the step, both in volts
    and both as magnitudes.
    """
    marks = edges[edges >= start]
    if len(marks) < 2:
        raise MeasureError("fewer than two ring edges in the VCON drift window")
    changes = np.diff(np.interp(marks, time, vcon))
    lengths = np.diff(marks)
    # strictly inside each period: a pulse that starts on a reading edge belongs to the next
    first = np.searchsorted(time, marks[:-1], side="right")
    last = np.searchsorted(time, marks[1:], side="left")
    busy = np.array([np.any(pulse[a:b] > 0.5) for a, b in zip(first, last)], dtype=bool)
    quiet_rates = changes[~busy] / lengths[~busy]
    pulse_changes = changes[busy]
    if len(quiet_rates) < 3 or len(pulse_changes) < 3:
        raise MeasureError(f"{len(quiet_rates)} quiet and {len(pulse_changes)} pulse ring "
                           "periods in the VCON drift window, three of each needed")
    rate = float(np.median(quiet_rates))
    steps = np.abs(pulse_changes - rate * lengths[busy])
    step = float(np.median(steps))
    if step <= 0:
        raise MeasureError("the pump's pulses do not move VCON")
    return abs(rate) * group * float(np.median(lengths)), step


def post(bench, names, figures):
    """Print the figures of a bench from the wrdata file it left in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = load_wrdata(os.path.join(folder, f"{bench}.dat"), names)
        values = figures(waves)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
