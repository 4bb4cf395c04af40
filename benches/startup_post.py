"""First valid pulse of the start-up bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses  # noqa: E402

# Steady interval from the pulses of this span before the tap is applied
STEADY_SPAN_S = 80e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    half_supply = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2

    # find when the logic applies the tap; pulses after it run at another rate
    print("# reading the start-up waveforms", file=sys.stderr)
    data = pulses.read_columns(folder / "cal_sel.txt")
    selected = pulses.waveform_edges(data[:, 0], data[:, 1], half_supply)
    if len(selected) == 0:
        raise ValueError("CAL_SEL never rose, so the logic did not leave reset")
    tap_on = selected[0]

    # take the steady interval just before the tap, then the first pulse that matches it
    edges = pulses.load_edges(folder / "pulse.txt", threshold=half_supply)
    steady_edges = pulses.select_edges(edges, settle=tap_on - STEADY_SPAN_S, stop=tap_on)
    steady = 1.0 / pulses.pulse_rate(steady_edges)
    before_tap = pulses.select_edges(edges, stop=tap_on)
    first = pulses.first_valid_pulse(before_tap, steady)
    print("steady_interval_us = %.6g" % (steady * 1e6))
    print("first_pulse_us = %.6g" % (first * 1e6))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print("error: %s" % error, file=sys.stderr)
        raise SystemExit(1)
