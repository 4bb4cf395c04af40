"""Endpoint integral nonlinearity"""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

from measure.pulses import read_columns

FULL_SCALE_KHZ = 100.0


class Inl(NamedTuple):
    inl_pct: float
    index: int
    input_mv: float
    deviation_khz: float


def check_points(inputs_mv, rates_khz):
    """Return inputs and rates as arrays after checking them."""
    inputs = np.asarray(inputs_mv, dtype=float).ravel()
    rates = np.asarray(rates_khz, dtype=float).ravel()
    if inputs.size != rates.size:
        raise ValueError(f"{inputs.size} inputs but {rates.size} rates")
    if inputs.size < 3:
        raise ValueError(f"need at least three points, found {inputs.size}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(rates))):
        raise ValueError("points contain NaN or infinite values")
    steps = np.diff(inputs)
    if np.any(steps == 0.0):
        index = int(np.argmax(steps == 0.0)) + 1
        raise ValueError(f"duplicate input {inputs[index]:.6g} mV at point {index}")
    if np.any(steps < 0.0):
        index = int(np.argmax(steps < 0.0)) + 1
        raise ValueError(f"inputs are not in increasing order at point {index}")
    return inputs, rates


def endpoint_inl(inputs_mv, rates_khz, full_scale_khz=FULL_SCALE_KHZ):
    """Return the largest distance from the endpoint line, in percent of full scale.

    The line runs through the first and the last point. The result also gives
    the point where the largest distance occurs and its signed deviation.
    """
    inputs, rates = check_points(inputs_mv, rates_khz)
    if not (math.isfinite(full_scale_khz) and full_scale_khz > 0.0):
        raise ValueError("full scale must be a positive number")

    # Subtract the endpoint line
    slope = (rates[-1] - rates[0]) / (inputs[-1] - inputs[0])
    line = rates[0] + slope * (inputs - inputs[0])
    deviation = rates - line

    # Take the worst point
    index = int(np.argmax(np.abs(deviation)))
    return Inl(
        inl_pct=float(abs(deviation[index]) / full_scale_khz * 100.0),
        index=index,
        input_mv=float(inputs[index]),
        deviation_khz=float(deviation[index]),
    )


def load_points(path):
    """Return inputs (mV) and rates (kHz) from a file of two columns."""
    data = read_columns(path)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns (input mV, rate kHz)")
    try:
        return check_points(data[:, 0], data[:, 1])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.inl",
        description="Endpoint INL from (input mV, rate kHz) points",
    )
    parser.add_argument("file", help="two columns: input in mV, rate in kHz")
    parser.add_argument("--full-scale-khz", type=float, default=FULL_SCALE_KHZ)
    options = parser.parse_args(arguments)

    # Measure
    print(f"reading {options.file}", file=sys.stderr)
    try:
        inputs, rates = load_points(options.file)
        result = endpoint_inl(inputs, rates, options.full_scale_khz)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Report
    print(f"points = {inputs.size}")
    print(f"inl_pct = {result.inl_pct:.6f}")
    print(f"inl_input_mv = {result.input_mv:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
