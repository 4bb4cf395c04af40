"""Converter at 1 mV over one whole period."""

import converter


def main():
    env = converter.environment()

    # search the code as the trimmed bench does
    code = converter.search_code(env)["code"]

    # run one whole period after the second pulse
    converter.progress("running the whole circuit at 1 mV at code %d" % code)
    runs = converter.run_parallel(env, {
        "one_millivolt": converter.converter_deck(env, code, 1.0, cal=False, first=2, pulses=2),
    })
    converter.report("code", code)
    converter.report("pulse_khz", converter.need(runs["one_millivolt"], "pulse_khz", "one_millivolt"))


if __name__ == "__main__":
    try:
        main()
    except converter.BenchError as error:
        converter.progress("error: %s" % error)
        raise SystemExit(1)
