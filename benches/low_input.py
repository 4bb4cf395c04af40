"""Converter at 2.5 mV over two full periods."""

import converter


def main():
    env = converter.environment()

    # search the code as the trimmed bench does
    converter.progress("measuring R, C and the window at %s" % env["corner"])
    blocks = converter.block_figures(env)
    delay_s = converter.block_delay(env)
    code = converter.best_code(blocks, delay_s)
    converter.progress("first-order code %d" % code)

    # run two full periods after the first pulse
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
