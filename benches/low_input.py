"""Converter at 2.5 mV over two full periods."""

import converter


def main():
    env = converter.environment()

    # search the code as the trimmed bench does
    code = converter.search_code(env)["code"]

    # run two full periods after the second pulse
    converter.progress("running the whole circuit at 2.5 mV at code %d" % code)
    runs = converter.run_parallel(env, {
        "low_input": converter.converter_deck(env, code, 2.5, cal=False, first=2, pulses=4),
    })
    converter.report("code", code)
    converter.report("pulse_khz", converter.need(runs["low_input"], "pulse_khz", "low_input"))


if __name__ == "__main__":
    try:
        main()
    except converter.BenchError as error:
        converter.progress("error: %s" % error)
        raise SystemExit(1)
