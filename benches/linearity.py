"""Model linearity after trim, 1 to 50 mV."""

import sys

import numpy as np

import converter
import model

sys.path.insert(0, str(converter.ROOT))
from measure.inl import endpoint_inl  # noqa: E402

POINTS = 16


def main():
    env = converter.environment()

    # measure the blocks and trim the model
    parameters = model.measure_parameters(env)
    code, full = model.search_code(env, parameters)
    converter.progress("model code %d gives %.4f kHz at 50 mV" % (code, full))

    # run the model at equally spaced inputs
    inputs = np.linspace(1.0, converter.FULL_SCALE_MV, POINTS)
    rates = []
    for input_mv in inputs:
        rates.append(model.model_rate(env, parameters, code, input_mv))
        converter.progress("  model at %.4g mV: %.5f kHz" % (input_mv, rates[-1]))

    # endpoint INL of 100 kHz
    result = endpoint_inl(inputs, rates, converter.TARGET_KHZ)

    # keep the points for the datasheet's plot
    points = env["dir"] / "points.txt"
    with open(points, "w") as out:
        out.write("# input_mv rate_khz, model at code %d\n" % code)
        for input_mv, rate in zip(inputs, rates):
            out.write("%.6g %.8g\n" % (input_mv, rate))
    converter.progress("points written to %s" % points)
    converter.progress("figures below come from the model")
    converter.report("code", code)
    converter.report("fs_khz", full)
    converter.report("inl_pct", result.inl_pct)
    converter.report("inl_input_mv", result.input_mv)
    converter.report("inl_deviation_khz", result.deviation_khz)


if __name__ == "__main__":
    converter.run(main)
