"""Datasheet plots from the model sweeps."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.inl import FULL_SCALE_KHZ, load_points  # noqa: E402
from measure.pulses import read_columns  # noqa: E402

COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def transfer_plot(sweeps, output):
    """Rate against input, and the distance from the endpoint line, at each corner."""
    figure, (rate_axis, inl_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, path in sweeps:
        inputs, rates = load_points(path)
        slope = (rates[-1] - rates[0]) / (inputs[-1] - inputs[0])
        deviation = 100.0 * (rates - (rates[0] + slope * (inputs - inputs[0]))) / FULL_SCALE_KHZ
        colour = COLOURS.get(corner)
        rate_axis.plot(inputs, rates, "o-", markersize=3, color=colour, label=corner)
        inl_axis.plot(inputs, deviation, "o-", markersize=3, color=colour, label=corner)
        print("%s: %d points, INL %.3f%%" % (corner, inputs.size, abs(deviation).max()))

    rate_axis.set_ylabel("PULSE rate (kHz)")
    rate_axis.grid(True, alpha=0.3)
    rate_axis.legend()
    inl_axis.axhline(0.3, color="red", linewidth=0.8)
    inl_axis.axhline(-0.3, color="red", linewidth=0.8)
    inl_axis.set_ylabel("From endpoint line (% of 100 kHz)")
    inl_axis.set_xlabel("Shunt voltage (mV)")
    inl_axis.grid(True, alpha=0.3)
    figure.suptitle("Transfer and INL after trim (model)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print("wrote %s" % output)


def temperature_plot(path, output):
    """Full-scale rate against temperature at the code trimmed at 27 C."""
    data = read_columns(path)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError("%s: expected two columns and at least two rows" % path)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(data[:, 0], data[:, 1], "o-", color=COLOURS["tt"])
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Rate at 50 mV (kHz)")
    axis.set_title("Full scale over temperature, trimmed at 27 C (model, tt)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print("wrote %s" % output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--linearity", nargs=2, action="append", metavar=("CORNER", "POINTS"), required=True)
    parser.add_argument("--temperature", required=True, metavar="POINTS")
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent))
    options = parser.parse_args()

    # draw both plots
    output = Path(options.output)
    try:
        transfer_plot(options.linearity, output / "transfer_inl.png")
        temperature_plot(options.temperature, output / "full_scale_temperature.png")
    except ValueError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
