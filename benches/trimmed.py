"""Trimmed converter at 50 and 25 mV and on the calibration tap."""

import converter
import model

# Calibration window over the nominal 2.5 ms, set in the logic
WINDOW_RATIO = 2552.0 / 2500.0


def model_capacitance(parameters, code):
    return parameters["cfix"] + code * parameters["cunit"]


def main():
    env = converter.environment()

    # measure the blocks and trim the model
    parameters = model.measure_parameters(env)
    code, model_full = model.search_code(env, parameters)
    model_delay = model.model_delay_ns(env, parameters, code)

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

    converter.progress("model_fs_khz, model_delay_ns and block_delay_ns come from the model, the rest from the whole circuit")
    converter.report("code", code)
    converter.report("fs_khz", full)
    converter.report("mid_khz", mid)
    converter.report("delay_ns", converter.need(runs["full_scale"], "delay_ns", "full_scale"))
    converter.report("block_delay_ns", (parameters["t0"] + parameters["v1"] / 40e3) * 1e9)
    converter.report("effective_delay_ns", effective_ns)
    converter.report("k_ratio", parameters["k"])
    converter.report("compensation_ns", parameters["k"] * parameters["r"] * model_capacitance(parameters, code) * 1e9)
    converter.report("model_fs_khz", model_full)
    converter.report("model_error_pct", 100.0 * (model_full / full - 1.0))
    converter.report("model_delay_ns", model_delay)
    converter.report("model_delay_error_ns", model_delay - effective_ns)
    converter.report("cal_error_pct", 100.0 * (tap * WINDOW_RATIO / full - 1.0))
    converter.report("pulse_width_us", converter.need(runs["full_scale"], "pulse_width_us", "full_scale"))
    converter.report_halves(runs)


if __name__ == "__main__":
    converter.run(main)
