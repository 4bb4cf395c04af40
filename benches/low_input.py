"""Converter at a low input, by default 2.5 mV over two full periods."""

import argparse

import converter
import model


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--input-mv", type=float, default=2.5)
    parser.add_argument("--pulses", type=int, default=4, help="pulse intervals, two to a period")
    options = parser.parse_args()
    env = converter.environment()

    # search the code as the trimmed bench does
    code, _ = model.search_code(env, model.measure_parameters(env))

    # run whole periods after the second pulse
    converter.progress("running the whole circuit at %g mV at code %d" % (options.input_mv, code))
    runs = converter.run_parallel(env, {
        "low_input": converter.converter_deck(env, code, options.input_mv, cal=False, first=2,
                                              pulses=options.pulses),
    })
    converter.report("code", code)
    converter.report("pulse_khz", converter.need(runs["low_input"], "pulse_khz", "low_input"))
    if options.pulses % 4 == 0:
        converter.report_halves(runs)


if __name__ == "__main__":
    converter.run(main)
