"""Pulse rate and first valid pulse"""

import argparse
import math
import sys

import numpy as np


def read_columns(path):
    """Return the numeric rows of a text file as a 2-D array.

    Blank lines and lines starting with '#' are skipped. Every other line must
    hold the same number of numbers, and one or two columns are accepted.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    # Parse each line
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            row = [float(token) for token in text.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{text}'") from None
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise ValueError(f"{path}:{number}: NaN or infinite value in '{text}'")
        if rows and len(row) != len(rows[0]):
            raise ValueError(
                f"{path}:{number}: {len(row)} columns where earlier lines have {len(rows[0])}"
            )
        rows.append(row)

    # Check the shape
    if not rows:
        raise ValueError(f"{path}: no data")
    if len(rows[0]) not in (1, 2):
        raise ValueError(f"{path}: expected 1 column (edge times) or 2 (time value), found {len(rows[0])}")
    return np.array(rows, dtype=float)


def check_edges(edges):
    """Return edge times as an array after checking them."""
    times = np.asarray(edges, dtype=float).ravel()
    if times.size < 2:
        raise ValueError(f"need at least two edges, found {times.size}")
    if not np.all(np.isfinite(times)):
        raise ValueError("edge times contain NaN or infinite values")
    steps = np.diff(times)
    if np.any(steps <= 0.0):
        index = int(np.argmax(steps <= 0.0)) + 1
        raise ValueError(f"edge times do not increase at edge {index} ({times[index]:.9g} s)")
    return times


def waveform_edges(times, values, threshold, falling=False):
    """Return the times at which a sampled waveform crosses a threshold.

    Rising crossings are returned unless falling is set. Each crossing time is
    interpolated linearly between the two samples around it.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("times and values must be 1-D arrays of one length")
    if times.size < 2:
        raise ValueError(f"need at least two samples, found {times.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform contains NaN or infinite values")
    if np.any(np.diff(times) <= 0.0):
        raise ValueError("waveform times do not increase")
    if not math.isfinite(threshold):
        raise ValueError("threshold must be a finite number")

    # Find the segments that cross
    before = values[:-1]
    after = values[1:]
    if falling:
        crossing = (before > threshold) & (after <= threshold)
    else:
        crossing = (before < threshold) & (after >= threshold)
    index = np.nonzero(crossing)[0]

    # Interpolate inside each segment
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def load_edges(path, threshold=None, falling=False):
    """Return the edge times held in a file.

    A file of one column holds edge times in seconds. A file of two columns
    holds a waveform (time in seconds, value), whose crossings of threshold are
    returned.
    """
    data = read_columns(path)
    if data.shape[1] == 1:
        if falling:
            raise ValueError(f"{path}: holds edge times, so the edge direction cannot be chosen")
        edges = data[:, 0]
    else:
        if threshold is None:
            raise ValueError(f"{path}: a waveform needs a threshold")
        edges = waveform_edges(data[:, 0], data[:, 1], threshold, falling)
    try:
        return check_edges(edges)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def select_edges(edges, settle=0.0, stop=None):
    """Return the edges at or after settle and, if given, at or before stop."""
    times = check_edges(edges)
    keep = times >= settle
    if stop is not None:
        keep &= times <= stop
    chosen = times[keep]
    if chosen.size < 2:
        raise ValueError(
            f"need at least two edges after the settling time, found {chosen.size}"
        )
    return chosen


def pulse_rate(edges, settle=0.0, stop=None):
    """Return the pulse rate in Hz over whole periods.

    The rate is the number of intervals between the first and the last edge
    used, divided by the time between them.
    """
    chosen = select_edges(edges, settle, stop)
    return (chosen.size - 1) / (chosen[-1] - chosen[0])


def first_valid_pulse(edges, steady_interval, tolerance=0.02):
    """Return the time of the first pulse whose next interval is steady.

    An interval is steady when it lies within tolerance (a fraction) of
    steady_interval.
    """
    times = check_edges(edges)
    if not (math.isfinite(steady_interval) and steady_interval > 0.0):
        raise ValueError("steady interval must be a positive number")
    if not (math.isfinite(tolerance) and tolerance > 0.0):
        raise ValueError("tolerance must be a positive number")

    # Find the first steady interval
    error = np.abs(np.diff(times) - steady_interval)
    steady = np.nonzero(error <= tolerance * steady_interval)[0]
    if steady.size == 0:
        raise ValueError(
            f"no interval lies within {tolerance:.3g} of {steady_interval:.6g} s"
        )
    return float(times[steady[0]])


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.pulses",
        description="Pulse rate from edge times or a sampled waveform",
    )
    parser.add_argument("file", help="edge times (one column, s) or waveform (time value)")
    parser.add_argument("--threshold", type=float, help="crossing level for a waveform")
    parser.add_argument("--falling", action="store_true", help="use falling crossings")
    parser.add_argument("--settle-us", type=float, default=0.0, help="skip edges before this time")
    parser.add_argument("--stop-us", type=float, help="skip edges after this time")
    parser.add_argument("--steady-us", type=float, help="steady interval for the first valid pulse")
    parser.add_argument("--tolerance", type=float, default=0.02, help="first valid pulse tolerance")
    options = parser.parse_args(arguments)

    # Measure
    print(f"reading {options.file}", file=sys.stderr)
    try:
        edges = load_edges(options.file, options.threshold, options.falling)
        stop = None if options.stop_us is None else options.stop_us * 1e-6
        chosen = select_edges(edges, options.settle_us * 1e-6, stop)
        rate = pulse_rate(chosen)
        first = None
        if options.steady_us is not None:
            first = first_valid_pulse(edges, options.steady_us * 1e-6, options.tolerance)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Report
    print(f"edges = {chosen.size}")
    print(f"pulse_khz = {rate / 1e3:.6f}")
    if first is not None:
        print(f"first_valid_us = {first * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
