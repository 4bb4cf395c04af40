"""Whole-circuit transfer curve at the trimmed code, against the model."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter  # noqa: E402
import model  # noqa: E402

INPUTS_MV = (2.5, 5.0, 10.0, 20.0, 30.0, 40.0, 50.0)


def window(input_mv):
    """First pulse and pulse intervals counted at one input: two periods, four at 30 mV and up."""
    if input_mv <= 5.0:
        return 2, 4
    if input_mv < 30.0:
        return 3, 4
    return 4, 8


def run_input(env, code, input_mv):
    """One whole-circuit run; a run that stops is kept as its reason."""
    first, pulses = window(input_mv)
    name = "transfer_%gmv" % input_mv
    deck = converter.converter_deck(env, code, input_mv, cal=False, first=first, pulses=pulses)
    try:
        figures = converter.run_deck(env, name, deck)
        return converter.need(figures, "pulse_khz", name), None
    except converter.BenchError as error:
        return None, str(error)


def main():
    env = converter.environment()

    # trim the model at this corner
    parameters = model.measure_parameters(env)
    code, _ = model.search_code(env, parameters)
    converter.progress("running the whole circuit at %s mV at code %d" % (
        ", ".join("%g" % each for each in INPUTS_MV), code))

    # run every input side by side
    jobs = max(1, int(os.environ.get("FOUNT_TALLY_JOBS", "3")))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {each: pool.submit(run_input, env, code, each) for each in INPUTS_MV}
        circuit = {each: future.result() for each, future in futures.items()}
    modelled = {each: model.model_rate(env, parameters, code, each) for each in INPUTS_MV}

    # keep every point, and every run that stopped
    table = env["dir"] / "transfer.txt"
    stopped = 0
    with open(table, "w") as out:
        out.write("# input_mv circuit_khz model_khz difference_pct, code %d\n" % code)
        for each in INPUTS_MV:
            rate, reason = circuit[each]
            if rate is None:
                stopped += 1
                out.write("%g stopped %.8g nan  # %s\n" % (each, modelled[each], reason))
                converter.progress("  %g mV: stopped (%s)" % (each, reason))
                continue
            difference = 100.0 * (rate / modelled[each] - 1.0)
            out.write("%g %.8g %.8g %.5f\n" % (each, rate, modelled[each], difference))
            converter.progress("  %g mV: %.5g kHz, model %.5g kHz, %+.3f%%" % (
                each, rate, modelled[each], difference))
    converter.progress("points written to %s" % table)

    # the delay from a fit of the pulse interval against 1/input, T = K/V + 2 td
    done = [each for each in INPUTS_MV if circuit[each][0] is not None]
    converter.report("code", code)
    converter.report("stopped_runs", stopped)
    if len(done) >= 2:
        inverse = np.array([1.0 / each for each in done])
        interval_us = np.array([1e3 / circuit[each][0] for each in done])
        slope, intercept = np.polyfit(inverse, interval_us, 1)
        converter.report("fit_delay_ns", intercept * 1e3 / 2.0)
        worst = max(done, key=lambda each: abs(circuit[each][0] / modelled[each] - 1.0))
        converter.report("worst_model_difference_pct", 100.0 * (circuit[worst][0] / modelled[worst] - 1.0))
    if 50.0 in done and 20.0 in done:
        high, low = 1e3 / circuit[50.0][0], 1e3 / circuit[20.0][0]
        converter.report("two_point_delay_ns", (50.0 * high - 20.0 * low) / (50.0 - 20.0) * 1e3 / 2.0)
    if stopped:
        raise converter.BenchError("%d of %d whole-circuit runs stopped; see %s" % (stopped, len(INPUTS_MV), table))


if __name__ == "__main__":
    converter.run(main)
