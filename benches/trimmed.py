"""Trimmed converter at 50 and 25 mV and on the calibration tap."""

import converter

# Calibration window over the nominal 2.5 ms, set in the logic
WINDOW_RATIO = 2552.0 / 2500.0


def main():
    env = converter.environment()

    # search the code on the blocks and one full-scale run
    search = converter.search_code(env)
    code = search["code"]

    # run the whole circuit at that code
    converter.progress("running the whole circuit at 50 mV, 25 mV and on the tap at code %d" % code)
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
    converter.report("first_order_code", search["first_code"])
    converter.report("fs_khz", full)
    converter.report("mid_khz", mid)
    converter.report("delay_ns", converter.need(runs["full_scale"], "delay_ns", "full_scale"))
    converter.report("block_delay_ns", search["block_delay_s"] * 1e9)
    converter.report("effective_delay_ns", effective_ns)
    converter.report("k_ratio", search["k_ratio"])
    converter.report("compensation_ns", search["compensation_s"] * 1e9)
    converter.report("cal_error_pct", 100.0 * (tap * WINDOW_RATIO / full - 1.0))
    converter.report("pulse_width_us", converter.need(runs["full_scale"], "pulse_width_us", "full_scale"))


if __name__ == "__main__":
    converter.run(main)
