"""Model full scale trimmed at one end of the temperature range and run at the other."""

import converter
import model

COLD_C = -20.0
HOT_C = 85.0


def main():
    env = converter.environment()

    # measure the blocks at both temperatures
    cold = model.measure_parameters(env, temp=COLD_C)
    hot = model.measure_parameters(env, temp=HOT_C)

    # trim at each end and run at the other
    changes = {}
    for name, trim, other in (("cold_trim", cold, hot), ("hot_trim", hot, cold)):
        code, trimmed = model.search_code(env, trim)
        moved = model.model_rate(env, other, code, converter.FULL_SCALE_MV, name="%s_moved" % name)
        changes[name] = 100.0 * (moved / trimmed - 1.0)
        converter.progress("%s: code %d gives %.4f kHz, then %.4f kHz at the other end" % (
            name, code, trimmed, moved))
        converter.report("%s_code" % name, code)
        converter.report("%s_change_pct" % name, changes[name])

    converter.progress("figures below come from the model")
    converter.report("cold_fu_mhz", cold["fu"] * 1e-6)
    converter.report("hot_fu_mhz", hot["fu"] * 1e-6)
    converter.report("drift_pct", max(abs(value) for value in changes.values()))


if __name__ == "__main__":
    converter.run(main)
