"""First valid pulse of the start-up bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses  # noqa: E402

# Steady interval from the pulses of this span at the end of the run, or before the tap
STEADY_SPAN_S = 50e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    half_supply = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2

    # end the span at the tap, if the logic applied it, or else at the end of the run
    print("# reading the start-up waveforms", file=sys.stderr)
    data = pulses.read_columns(folder / "cal_sel.txt")
    selected = pulses.waveform_edges(data[:, 0], data[:, 1], half_supply)
    span_end = selected[0] if len(selected) else float(data[-1, 0])

    # take whole periods of the span as the steady interval, then the first pulse that matches it
    edges = pulses.load_edges(folder / "pulse.txt", threshold=half_supply)
    steady_edges = pulses.select_edges(edges, settle=span_end - STEADY_SPAN_S, stop=span_end)
    if steady_edges.size % 2 == 0:
        steady_edges = steady_edges[1:]
    steady = 1.0 / pulses.pulse_rate(steady_edges)
    before_end = pulses.select_edges(edges, stop=span_end)
    first = pulses.first_valid_pulse(before_end, steady)
    print("steady_interval_us = %.6g" % (steady * 1e6))
    print("first_pulse_us = %.6g" % (first * 1e6))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print("error: %s" % error, file=sys.stderr)
        raise SystemExit(1)
