"""Trimmed converter at 50 and 25 mV and on the calibration tap."""

import converter

# Calibration window over the nominal 2.5 ms, set in the logic
WINDOW_RATIO = 2552.0 / 2500.0


def main():
    env = converter.environment()

    # measure the blocks and search the code
    converter.progress("measuring R, C and the window at %s" % env["corner"])
    blocks = converter.block_figures(env)
    delay_s = converter.block_delay(env)
    code = converter.best_code(blocks, delay_s)
    converter.progress("first-order code %d with a block delay of %.1f ns" % (code, delay_s * 1e9))

    # run the whole circuit at that code
    converter.progress("running the whole circuit at 50 mV, 25 mV and on the tap")
    runs = converter.run_parallel(env, {
        "full_scale": converter.converter_deck(env, code, 50.0, cal=False, delay=True),
        "mid_scale": converter.converter_deck(env, code, 25.0, cal=False, first=3, pulses=4),
        "calibration": converter.converter_deck(env, code, 50.0, cal=True),
    })
    full = converter.need(runs["full_scale"], "pulse_khz", "full_scale")
    mid = converter.need(runs["mid_scale"], "pulse_khz", "mid_scale")
    tap = converter.need(runs["calibration"], "pulse_khz", "calibration")

    # half periods give the effective delay, T(50 mV) - T(25 mV)/2
    effective_ns = (1.0 / full - 0.5 / mid) * 1e6

    converter.report("code", code)
    converter.report("fs_khz", full)
    converter.report("mid_khz", mid)
    converter.report("delay_ns", converter.need(runs["full_scale"], "delay_ns", "full_scale"))
    converter.report("block_delay_ns", delay_s * 1e9)
    converter.report("effective_delay_ns", effective_ns)
    converter.report("cal_error_pct", 100.0 * (tap * WINDOW_RATIO / full - 1.0))
    converter.report("pulse_width_us", converter.need(runs["full_scale"], "pulse_width_us", "full_scale"))


if __name__ == "__main__":
    try:
        main()
    except converter.BenchError as error:
        converter.progress("error: %s" % error)
        raise SystemExit(1)
