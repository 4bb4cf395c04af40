"""Calibration of the model by the logic, self-checked."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import model  # noqa: E402
from converter import BenchError, progress, report  # noqa: E402

LIBRARY = converter.ROOT / "build/logic/calibration_cosim.so"
STOP_MS = 31.0
SAMPLE_US = 1.0

# Enable pulse during the search, inside the third bit's window
PULSE_START_MS = 6.0
PULSE_WIDTH_US = 20.0

CALIBRATION_DECK = """* calibration of the model with the logic, {case}
.model ftm {module} {parameters}
.include {root}/benches/shunt_model.spice

* supply, enable, reference and clock
VDD vdd 0 pwl(0 0 {ramp_us}u {vdd})
{enable}
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
VCLK clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
RCLK clk_s clk 1k
CCLK clk 0 5f

* shunt at 50 mV
VCT ctrl 0 0.05
XSH sp sn 0 ctrl shunt_model

NDUT vdd 0 sp sn vref en pulse slope ready cs t5 t4 t3 t2 t1 t0 ftm
CPL pulse 0 100f

* calibration logic, its bridges at the logic's own supply
aadc [slope ready en clk] [d_slope d_ready d_en d_clk] logic_in
.model logic_in adc_bridge in_low={in_low} in_high={in_high} rise_delay=1n fall_delay=1n
alogic [d_slope d_ready d_en d_clk] [d_done d_sel d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] calibration_logic
.model calibration_logic d_cosim simulation="{library}" delay=1n
adac [d_done d_sel d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [done_x sel_x t5_x t4_x t3_x t2_x t1_x t0_x] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=5n t_fall=5n

* logic outputs follow the ramping supply, through their drive resistance
BSEL sel_s 0 v=v(sel_x)*v(vdd)
BT5 t5_s 0 v=v(t5_x)*v(vdd)
BT4 t4_s 0 v=v(t4_x)*v(vdd)
BT3 t3_s 0 v=v(t3_x)*v(vdd)
BT2 t2_s 0 v=v(t2_x)*v(vdd)
BT1 t1_s 0 v=v(t1_x)*v(vdd)
BT0 t0_s 0 v=v(t0_x)*v(vdd)
RSEL sel_s cs 1k
RT5 t5_s t5 1k
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k

* Limit the step to 20 ns, where the code search takes 4 ns. Full scale then reads about 0.14%
* high, a sixth of a code step, and the 31 ms run takes a fifth of the time.
.options method=gear reltol=1e-5
.tran {sample_us}u {stop_ms}m 0 20n
.control
save v(en) v(done_x) v(sel_x) v(t5_x) v(t4_x) v(t3_x) v(t2_x) v(t1_x) v(t0_x)
run
linearize v(en) v(done_x) v(sel_x) v(t5_x) v(t4_x) v(t3_x) v(t2_x) v(t1_x) v(t0_x)
wrdata {outputs} v(en) v(done_x) v(sel_x) v(t5_x) v(t4_x) v(t3_x) v(t2_x) v(t1_x) v(t0_x)
.endc
.end
"""


def enable_source(case, vdd):
    """EN tied to VDD through 1 kOhm, or a source that follows the ramp and drops for a pulse."""
    if case["pulse"]:
        start = PULSE_START_MS * 1e3
        stop = start + PULSE_WIDTH_US
        return ("VEN en_s 0 pwl(0 0 {ramp}u {vdd} {start}u {vdd} {start_edge}u 0 {stop}u 0 {stop_edge}u {vdd})\n"
                "REN en_s en 1k").format(ramp=case["ramp_us"], vdd=vdd, start=start, start_edge=start + 0.01,
                                         stop=stop, stop_edge=stop + 0.01)
    return "REN vdd en 1k"


CASES = [
    {"name": "ramp_10us", "ramp_us": 10.0, "pulse": False},
    {"name": "ramp_10ms", "ramp_us": 10000.0, "pulse": False},
    {"name": "enable_pulse", "ramp_us": 10.0, "pulse": True},
]


def run_case(env, parameters, case):
    """Run the logic around the model and return its sampled outputs."""
    name = "calibration_" + case["name"]
    folder = env["dir"] / "model" / name
    folder.mkdir(parents=True, exist_ok=True)
    model.write_model_init(folder)
    vdd = env["vdd"]
    outputs = folder / "outputs.txt"
    deck = CALIBRATION_DECK.format(
        case=case["name"], module=model.MODULE,
        parameters=" ".join("%s=%.9g" % item for item in parameters.items()),
        root=converter.ROOT, vdd=vdd, ramp_us=case["ramp_us"], enable=enable_source(case, vdd),
        in_low=0.4 * vdd, in_high=0.6 * vdd, library=LIBRARY, sample_us=SAMPLE_US,
        stop_ms=STOP_MS, outputs=outputs)
    path = folder / (name + ".sp")
    path.write_text(deck)
    log = folder / (name + ".log")
    progress("running %s" % name)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or not outputs.exists():
        raise BenchError("%s failed (exit %d): %s; see %s" % (
            name, result.returncode, "; ".join(errors[:3]) or "no error line", log))
    return read_outputs(outputs, name)


def read_outputs(path, name):
    """Columns of the wrdata file: time, EN, CAL_DONE, CAL_SEL, TRIM5 to TRIM0."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 18:
        raise BenchError("%s wrote %s columns, not 18" % (name, data.shape))
    time = data[:, 0]
    if time[-1] < STOP_MS * 1e-3 * 0.999:
        raise BenchError("%s stopped at %.3f ms" % (name, time[-1] * 1e3))
    return {"time": time, "en": data[:, 1], "done": data[:, 3], "sel": data[:, 5],
            "trim": data[:, 7::2]}


def judge_case(case, outputs, vdd, best):
    """Return the failures of one case and its time to CAL_DONE from the last enable."""
    name = case["name"]
    time = outputs["time"]
    failures = []

    # find the last enable, the ramp's start or the end of the pulse
    enable = 0.0
    if case["pulse"]:
        low = np.nonzero(outputs["en"] < 0.5 * vdd)[0]
        low = low[time[low] > case["ramp_us"] * 2e-6]
        if len(low) == 0:
            raise BenchError("%s: EN never dropped" % name)
        enable = time[low[-1]]

    # check that CAL_DONE rises after it
    risen = np.nonzero((outputs["done"] > 0.5) & (time > enable))[0]
    if len(risen) == 0:
        progress("%s: CAL_DONE did not rise within %.0f ms" % (name, STOP_MS))
        return 1, None
    done_at = time[risen[0]]
    done_ms = (done_at - enable) * 1e3

    # check the code against the model's best
    bits = outputs["trim"][-1] > 0.5
    code = int(sum(int(bit) << (5 - index) for index, bit in enumerate(bits)))
    if abs(code - best) > 1:
        progress("%s: final code %d is more than one from the model's best code %d" % (name, code, best))
        failures.append("code")

    # check that CAL_SEL stays low once done
    after = time > done_at + 2e-6
    if np.any(outputs["sel"][after] > 0.5):
        progress("%s: CAL_SEL is high after CAL_DONE" % name)
        failures.append("cal_sel")

    # check that CAL_DONE stays high
    if np.any(outputs["done"][time >= done_at] < 0.5):
        progress("%s: CAL_DONE fell again" % name)
        failures.append("done")

    progress("%s: CAL_DONE %.3f ms after enable, code %d, model's best %d, %d failures" % (
        name, done_ms, code, best, len(failures)))
    return len(failures), done_ms


def main():
    env = converter.environment()
    if not LIBRARY.exists():
        raise BenchError("missing %s: run make logic" % LIBRARY)

    # measure the model at this corner and find its best code
    parameters = model.measure_parameters(env)
    best, best_khz = model.search_code(env, parameters)
    progress("model's best code at %s: %d (%.3f kHz)" % (env["corner"], best, best_khz))

    # run the logic around the model in every case
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {case["name"]: pool.submit(run_case, env, parameters, case) for case in CASES}
        outputs = {name: run.result() for name, run in runs.items()}

    failures = 0
    times = []
    for case in CASES:
        count, done_ms = judge_case(case, outputs[case["name"]], env["vdd"], best)
        failures += count
        if done_ms is not None:
            times.append(done_ms)

    # print the figures, from the model with the logic
    report("failures", failures)
    if len(times) == len(CASES):
        report("done_ms", max(times))
    else:
        progress("done_ms is not printed, since a case never finished")


if __name__ == "__main__":
    converter.run(main)
