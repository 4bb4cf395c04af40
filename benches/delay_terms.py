"""Terms of the delay at each reversal, from the whole-circuit waveforms at full scale."""

import numpy as np

import converter
import model

NODES = ["v(xdut.out)", "v(xdut.vk)", "v(xdut.vp)", "v(xdut.s)", "v(xdut.t500)", "v(xdut.t100)",
         "v(slope)", "v(xdut.xin.p1s)", "v(xdut.xin.p2s)", "v(xdut.hand)"]


def crossings(time, signal, level, direction):
    """Times where the signal crosses the level upwards (+1) or downwards (-1), interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[(signal[index + 1] > signal[index]) == (direction > 0)]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start):
    later = times[times > start]
    if not len(later):
        raise converter.BenchError("no edge after %.3g s" % start)
    return later[0]


def integral(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(values[keep], time[keep])


def main():
    env = converter.environment()
    half = env["vdd"] / 2

    # search the code as the trimmed bench does
    parameters = model.measure_parameters(env)
    code, _ = model.search_code(env, parameters)

    # run full scale and write the nodes of every term
    converter.progress("running the whole circuit at 50 mV at code %d with the delay nodes saved" % code)
    extra = "\nwrdata terms.txt %s\n" % " ".join(NODES)
    converter.run_parallel(env, {"terms": converter.converter_deck(
        env, code, 50.0, cal=False, saves=" ".join(NODES), extra=extra)})
    table = np.loadtxt(env["dir"] / "terms" / "terms.txt")
    time = table[:, 0]
    wave = {name: table[:, 2 * column + 1] for column, name in enumerate(NODES)}
    out, vk, vp, s = wave["v(xdut.out)"], wave["v(xdut.vk)"], wave["v(xdut.vp)"], wave["v(xdut.s)"]
    slope, p1s, p2s = wave["v(slope)"], wave["v(xdut.xin.p1s)"], wave["v(xdut.xin.p2s)"]

    # decisions at the upper tap, each from the last crossing before its gate edge, since the
    # reversal steps OUT - VK back across the tap once more
    gates = crossings(time, p1s, half, +1)[2:8]
    excess_up = crossings(time, out - vk - wave["v(xdut.t500)"], 0.0, +1)
    decision, drive, gap, settling = [], [], [], []
    for rising in gates:
        earlier = excess_up[excess_up < rising]
        if not len(earlier):
            raise converter.BenchError("no tap crossing before the gate edge at %.3g s" % rising)
        start = earlier[-1]
        edge = first_after(crossings(time, slope, half, -1), start)
        falling = first_after(crossings(time, p2s, half, -1), start)
        decision.append(edge - start)
        drive.append(rising - edge)
        gap.append(rising - falling)

        # charge lost while S leaves VP after the reversal, against its level late in the ramp
        error = s - vp
        steady = np.mean(error[(time > rising + 1.5e-6) & (time < rising + 2.5e-6)])
        lost = integral(time, error - steady, rising, rising + 1.5e-6)
        settling.append(abs(lost) / 0.05)

    # shift of OUT across each ping-pong swap, from straight lines either side
    swaps = crossings(time, wave["v(xdut.hand)"], half, +1)[2:6]
    swap = []
    for moment in swaps:
        before = (time > moment - 2.5e-6) & (time < moment - 0.2e-6)
        after = (time > moment + 1.8e-6) & (time < moment + 3.5e-6)
        if before.sum() < 3 or after.sum() < 3:
            continue
        line_before = np.polyfit(time[before], out[before], 1)
        line_after = np.polyfit(time[after], out[after], 1)
        step = np.polyval(line_after, moment + 1e-6) - np.polyval(line_before, moment + 1e-6)
        swap.append(abs(step / line_before[0]))

    converter.report("code", code)
    converter.report("decision_ns", np.mean(decision) * 1e9)
    converter.report("switch_drive_ns", np.mean(drive) * 1e9)
    converter.report("phase_gap_ns", np.mean(gap) * 1e9)
    converter.report("settling_ns", np.mean(settling) * 1e9)
    converter.report("swap_ns", np.mean(swap) * 1e9 if swap else float("nan"))
    converter.report("compensation_ns", parameters["k"] * parameters["r"]
                     * (parameters["cfix"] + code * parameters["cunit"]) * 1e9)


if __name__ == "__main__":
    converter.run(main)
