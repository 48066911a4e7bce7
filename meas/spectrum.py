"""Records and coherent tones.

A record is what ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames` set:
a header of names, then rows of numbers, the first column time. A tone's complex peak
amplitude comes from a coherent DFT of a uniform resample of the window:

    X(f) = (2/N) * sum_n y(t_n) * exp(-j 2 pi f t_n),   t_n = t0 + n (t1 - t0) / N

which is exact for a tone whose whole periods fill the window; so a window must hold
whole periods of every frequency asked for. The resample is twice as dense as the
record, so content far above the asked frequency does not alias into it.
"""
import math
import os
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(Exception):
    """A record or a request that gives no trustworthy figure."""


def read_table(path, first):
    """The columns of a wrdata record (wr_vecnames) by lower-case name; the first must be
    `first` (time for a transient, v-sweep for a DC sweep)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != first.lower():
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not {first}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have the {len(names)} columns of its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def read_record(path):
    """The columns of a transient's wrdata record by name (time under 'time')."""
    record = read_table(path, "time")
    time = record["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))  # ngspice may repeat a time point
    return {name: values[keep] for name, values in record.items()}


def column(record, name):
    """A column by its name, or by the node voltage v(name) that ngspice writes under that name."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in record:
            return record[key]
    raise MeasureError(f"the record has no column {name}; it has {', '.join(record)}")


def whole_periods(f, t0, t1, tol=1e-6):
    cycles = f * (t1 - t0)
    if f <= 0 or abs(cycles - round(cycles)) > tol * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"the window {t0:g}..{t1:g} s does not hold whole periods of {f:g} Hz")


def tones(time, value, freqs, t0, t1, points_per_period=32):
    """Complex peak amplitudes of `value` at each frequency in `freqs`, over [t0, t1]."""
    if t0 < time[0] - 1e-15 or t1 > time[-1] + 1e-15 or t1 <= t0:
        raise MeasureError(f"the window {t0:g}..{t1:g} s is not inside the record {time[0]:g}..{time[-1]:g} s")
    for f in freqs:
        whole_periods(f, t0, t1)
    # The resample is at least twice as dense as the record, so that what the record holds
    # above the asked frequencies (an LO at 2.4 GHz under a 5 MHz IF) does not alias.
    inside = int(np.count_nonzero((time >= t0) & (time <= t1)))
    n = max(int(math.ceil((t1 - t0) * max(freqs) * points_per_period)), 2 * inside)
    grid = t0 + (t1 - t0) * np.arange(n) / n
    y = CubicSpline(time, value)(grid)
    return [complex(2.0 / n * np.sum(y * np.exp(-2j * np.pi * f * grid))) for f in freqs]


def tone(time, value, f, t0, t1):
    return tones(time, value, [f], t0, t1)[0]


def dbm_100(peak_volts):
    """Power in dBm of a differential sine of this peak voltage across 100 ohm."""
    if peak_volts <= 0:
        raise MeasureError("a tone of zero amplitude has no power in dBm")
    return 10 * math.log10(peak_volts ** 2 / (2 * 100.0) / 1e-3)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run as a bench's post step")
    return Path(folder)


def print_figures(figures, who):
    """Print each figure as 'name = value'; a figure that is not finite fails (exit 1)."""
    import sys

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{who} failed: {name} is {value}", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")


def main(measure):
    """Print each figure that `measure(folder)` returns; on any problem, say so and exit 1."""
    import sys

    try:
        figures = measure(run_dir())
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures, "measure")
