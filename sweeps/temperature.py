"""Model full scale over temperature at one trim code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter  # noqa: E402
import model  # noqa: E402

TEMPERATURES_C = (-20.0, 0.0, 27.0, 55.0, 85.0)
TRIM_C = 27.0


def main():
    env = converter.environment()

    # trim the model at room temperature
    trim = model.measure_parameters(env, temp=TRIM_C)
    code, trimmed = model.search_code(env, trim)
    converter.progress("code %d gives %.4f kHz at %g C" % (code, trimmed, TRIM_C))

    # run the same code across the range
    rows = []
    for temp in TEMPERATURES_C:
        parameters = model.measure_parameters(env, temp=temp)
        rate = model.model_rate(env, parameters, code, converter.FULL_SCALE_MV, name="model_%+g" % temp)
        rows.append((temp, rate))
        converter.progress("  %g C: %.4f kHz" % (temp, rate))

    # keep the points for the datasheet's plot
    points = env["dir"] / "temperature.txt"
    with open(points, "w") as out:
        out.write("# temp_c rate_khz, model at code %d\n" % code)
        for temp, rate in rows:
            out.write("%g %.8g\n" % (temp, rate))
    converter.progress("points written to %s" % points)

    converter.progress("figures below come from the model")
    converter.report("code", code)
    rates = [rate for _, rate in rows]
    converter.report("span_pct", 100.0 * (max(rates) - min(rates)) / trimmed)


if __name__ == "__main__":
    converter.run(main)
