"""Model parameters from the blocks, and runs of the Verilog-A model."""

import math
import re
import subprocess

import numpy as np

import converter
from converter import BenchError, need, progress

OSDI = converter.ROOT / "build/model/fount_tally.osdi"
MODULE = "fount_tally"
SLOPES_MV_PER_US = (40.0, 20.0, 2.0)


# Block decks

SPLIT_MEASURES = """
let rc = (v(xis.a) - v(xis.m))/i(VS)
let rdiv = 0.6/abs(i(VREF))/12
echo "rc_ohm = $&rc"
echo "rdiv_ohm = $&rdiv"
.endc
"""

DELAY_STIMULUS = """
VOUT out_s 0 pwl(0 0.05 20u 0.05 {up_start}u 0.48 {up_stop}u 0.52 {top_stop}u 0.55 {down_start}u 0.12 {down_stop}u 0.08)
ROUT out_s out 1k
.options method=gear reltol=1e-4 chgtol=3e-16
.tran 20n {stop}u 0 {step}n
.control
* Take each gate edge from the start of its ramp, since a trip offset can put it ahead of
* the tap crossing.
save v(out) v(t500) v(t100) v(xin.p1s) v(xin.p2s)
run
let high = v(out) - v(t500)
let low = v(out) - v(t100)
meas tran cross_high when high=0 rise=1
meas tran on_high when v(xin.p1s)={half} rise=1 from=20u
meas tran off_high when v(xin.p2s)={half} fall=1 from=20u
meas tran cross_low when low=0 fall=1
meas tran on_low when v(xin.p2s)={half} rise=1 from={top_stop}u
meas tran off_low when v(xin.p1s)={half} fall=1 from={top_stop}u
let delay_high = (on_high - cross_high)*1e9
let delay_low = (on_low - cross_low)*1e9
let gap_high = (on_high - off_high)*1e9
let gap_low = (on_low - off_low)*1e9
echo "delay_high_ns = $&delay_high"
echo "delay_low_ns = $&delay_low"
echo "gap_high_ns = $&gap_high"
echo "gap_low_ns = $&gap_low"
.endc
"""

# The bench switch parks OUT at the centre until OTA B has stored its null and taken over, then
# the bench steps the input to 50 mV and reverses it every 10 us, as the window would.
INTEGRATOR_DECK = """
.include {root}/benches/shunt_model.spice
XBIAS vdd 0 vdd ready iba ibb ibw ibh ibwd ibos bias
XDIV vref 0 t50 t100 t300 t500 reference_divider
XPG vdd 0 slope hand 0 ph1 ph1_n ph2 ph2_n inta inta_n nula nula_n intb intb_n nulb nulb_n phase_generator
XIN vdd 0 sp sn t50 0 ph1 ph1_n ph2 ph2_n s vp vk input_switch
XCORE vdd 0 s vp out t300 inta inta_n nula nula_n intb intb_n nulb nulb_n iba ibb integrator_core
XTRIM vdd 0 s out vp t5 t4 t3 t2 t1 t0 trim_array
{mirrors}
XLW vdd 0 ibw load_mirror
XLH vdd 0 ibh load_mirror
XLD vdd 0 ibwd load_mirror
XLO vdd 0 ibos load_mirror
VDD vdd 0 pwl(0 0 10u {vdd})
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
VCT ctrl 0 pwl(0 0 25u 0 25.1u 0.05)
XSH sp sn 0 ctrl shunt_model
{trim_sources}
VHD hand_s 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
RHD hand_s hand 1k
VSL slope_s 0 pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0 40u 0 40.01u {vdd} 50u {vdd} 50.01u 0)
RSL slope_s slope 1k
VPK park_s 0 0.3
RPK park_s park 1k
VRS reset_s 0 pwl(0 0 10u {vdd} 24u {vdd} 24.01u 0)
RRS reset_s reset 1k
XMRS out reset park 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.options method=gear reltol=1e-4 chgtol=3e-16
.tran 20n 55u 0 20n
.control
save v(out) v(s) v(vp) v(vk) v(t300)
run
let lag = v(vp) - v(s)
let drop = v(vk) - v(s)
meas tran out_down_a find v(out) at=33u
meas tran out_down_b find v(out) at=39u
meas tran out_up_a find v(out) at=43u
meas tran out_up_b find v(out) at=49u
meas tran drop_down avg drop from=33u to=39u
meas tran drop_up avg drop from=43u to=49u
meas tran lag_down_1 avg lag from=33u to=35u
meas tran lag_down_2 avg lag from=37u to=39u
meas tran lag_up_1 avg lag from=43u to=45u
meas tran lag_up_2 avg lag from=47u to=49u
meas tran level_down_1 avg v(out) from=33u to=35u
meas tran level_down_2 avg v(out) from=37u to=39u
meas tran level_up_1 avg v(out) from=43u to=45u
meas tran level_up_2 avg v(out) from=47u to=49u
meas tran centre avg v(t300) from=33u to=49u
let slope_down = (out_down_b - out_down_a)/6e-6
let slope_up = (out_up_b - out_up_a)/6e-6
echo "slope_down = $&slope_down"
echo "slope_up = $&slope_up"
echo "drop_down = $&drop_down"
echo "drop_up = $&drop_up"
echo "centre = $&centre"
echo "lag_down_1 = $&lag_down_1"
echo "lag_down_2 = $&lag_down_2"
echo "lag_up_1 = $&lag_up_1"
echo "lag_up_2 = $&lag_up_2"
echo "level_down_1 = $&level_down_1"
echo "level_down_2 = $&level_down_2"
echo "level_up_1 = $&level_up_1"
echo "level_up_2 = $&level_up_2"
.endc
"""

SWAP_DECK = """
XPG vdd 0 0 hand 0 ph1 ph1_n ph2 ph2_n inta inta_n nula nula_n intb intb_n nulb nulb_n phase_generator
VDD vdd 0 {vdd}
VHD hand_s 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
RHD hand_s hand 1k
.tran 10n 25u
.control
run
meas tran hand_rise when v(hand)={half} rise=1
meas tran a_takes when v(inta)={half} rise=1 from=$&hand_rise
meas tran hand_fall when v(hand)={half} fall=1
meas tran b_takes when v(intb)={half} rise=1 from=$&hand_fall
let swap = (a_takes - hand_rise + b_takes - hand_fall)/2*1e9
echo "swap_ns = $&swap"
.endc
"""

# Both OTAs are off S here, since their input capacitance moves with VP and costs no charge at
# a reversal. What is left at S besides C to OUT and to VP is the capacitance to ground.
SUMMING_DECK = """
XIS vdd 0 0 0 t50 0 vdd 0 0 vdd s vp vk input_switch
XDIV vref 0 t50 t100 t300 t500 reference_divider
XCORE vdd 0 s vp out t300 0 vdd 0 vdd 0 vdd 0 vdd 0 0 integrator_core
XTR vdd 0 s out vp b5 b4 b3 b2 b1 b0 trim_array
VDD vdd 0 {vdd}
VREF vref 0 0.6
{bits}
VS s 0 dc 0 ac 1
VO out 0 0.3
VVP vp 0 0
.control
ac lin 1 100k 100k
let w = 2*3.14159265358979*100e3
let total = abs(imag(i(VS)))/w
let output = abs(imag(i(VO)))/w
let reference = abs(imag(i(VVP)))/w
let ground = total - output - reference
echo "c_ground = $&ground"
.endc
"""


def at_temperature(env, temp):
    """The corner with its header's temperature replaced, for the block decks."""
    if temp is None:
        return env
    text = env["header"].read_text()
    changed, count = re.subn(r"(?mi)^\.temp\s+\S+", ".temp %g" % temp, text)
    if count != 1:
        raise BenchError("%s holds %d .temp lines, so the temperature cannot be set" % (env["header"], count))
    header = env["dir"] / ("header_%+g.spice" % temp)
    header.write_text(changed)
    return dict(env, header=header)


def block_bench(name):
    """A block bench of the project without its title line and .end, to run inside a command."""
    lines = (converter.ROOT / "benches" / (name + ".sp")).read_text().splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines) + "\n"


def load_mirrors():
    """The bench's bias loads, as the block delay deck draws them."""
    return re.search(r"(?s)\.subckt load_mirror.*?\.ends load_mirror", converter.BLOCK_DELAY_DECK).group(0)


def delay_deck(env, slope):
    """Window comparator and phase generator across both taps at one slope in mV/us."""
    head = converter.BLOCK_DELAY_DECK.split("VOUT ")[0]
    tail = converter.BLOCK_DELAY_DECK.split("ROUT out_s out 1k\n")[1].split(".options")[0]
    ramp_us = 40.0 / slope
    up_start = 25.0
    up_stop = up_start + ramp_us
    top_stop = up_stop + 2.0
    down_start = top_stop + 2.0
    down_stop = down_start + ramp_us
    stop = down_stop + 2.0
    stimulus = DELAY_STIMULUS.format(
        up_start=up_start, up_stop=up_stop, top_stop=top_stop, down_start=down_start,
        down_stop=down_stop, stop="%.1f" % stop, step=20 if slope > 10 else 50, half=env["vdd"] / 2)
    return (head + tail).format(vdd=env["vdd"], half=env["vdd"] / 2) + stimulus


def fit_delay(slopes, delays):
    """Least-squares t0 and V1 of t0 + V1/slope."""
    rates = np.array(slopes) * 1e3
    matrix = np.vstack([np.ones(len(rates)), 1.0 / rates]).T
    (t0, v1), *_ = np.linalg.lstsq(matrix, np.array(delays), rcond=None)
    return t0, v1


def measure_parameters(env, temp=None, code=None):
    """Measure every model parameter on the blocks at the corner, or at another temperature.

    The integrating connection runs at one code (the blocks' first-order code unless given),
    and its capacitance sets the part of Cfix that the trim array alone does not show.
    """
    where = "%s%s" % (env["corner"], "" if temp is None else " at %g C" % temp)
    env = at_temperature(env, temp)
    suffix = "" if temp is None else "_%+g" % temp
    vdd = env["vdd"]
    progress("measuring R, the divider, the trim array, the comparators and the one-shot at %s" % where)
    decks = {
        "resistance" + suffix: converter.RESISTANCE_DECK.format(
            root=converter.ROOT, vdd=vdd).replace(".endc\n", SPLIT_MEASURES),
        "capacitance_0" + suffix: converter.CAPACITANCE_DECK.format(
            bits=converter.bit_levels(0, vdd), vdd=vdd),
        "capacitance_63" + suffix: converter.CAPACITANCE_DECK.format(
            bits=converter.bit_levels(63, vdd), vdd=vdd),
        "summing" + suffix: SUMMING_DECK.format(
            bits=converter.bit_levels(32, vdd), vdd=vdd),
        "comparators" + suffix: block_bench("comparators"),
        "one_shot" + suffix: block_bench("one_shot"),
        "swap" + suffix: SWAP_DECK.format(vdd=vdd, half=vdd / 2),
    }
    results = converter.run_parallel(env, decks)
    resistance = results["resistance" + suffix]
    r = need(resistance, "r_ohm", "resistance")
    k = need(resistance, "k_ratio", "resistance")
    c0 = need(results["capacitance_0" + suffix], "c_farad", "capacitance_0")
    c63 = need(results["capacitance_63" + suffix], "c_farad", "capacitance_63")
    unit = (c63 - c0) / 63.0
    blocks = {"r_ohm": r, "k_ratio": k, "c0_farad": c0, "unit_farad": unit,
              "window_v": need(resistance, "window_v", "resistance")}

    # comparator delay at three slopes, and the phase gap
    progress("measuring the reversal delay at %s mV/us at %s" % (", ".join("%g" % s for s in SLOPES_MV_PER_US), where))
    runs = converter.run_parallel(env, {"delay_%g%s" % (slope, suffix): delay_deck(env, slope)
                                        for slope in SLOPES_MV_PER_US})
    delays, gaps = [], []
    for slope in SLOPES_MV_PER_US:
        name = "delay_%g%s" % (slope, suffix)
        high = need(runs[name], "delay_high_ns", name)
        low = need(runs[name], "delay_low_ns", name)
        delays.append(0.5 * (high + low) * 1e-9)
        gaps.append(0.5 * (need(runs[name], "gap_high_ns", name) + need(runs[name], "gap_low_ns", name)) * 1e-9)
        progress("  %g mV/us: %.1f ns at VH, %.1f ns at VL" % (slope, high, low))
    t0, v1 = fit_delay(SLOPES_MV_PER_US, delays)

    # integrating connection at one code
    if code is None:
        code = converter.best_code(blocks, delays[0])
    progress("measuring the integrating connection at code %d at %s" % (code, where))
    name = "integrator" + suffix
    body = INTEGRATOR_DECK.format(
        root=converter.ROOT, vdd=vdd, mirrors=load_mirrors(), trim_sources=converter.trim_sources(code, vdd))
    figures = converter.run_parallel(env, {name: body})[name]
    slope_up, slope_down = need(figures, "slope_up", name), need(figures, "slope_down", name)
    drop_up, drop_down = need(figures, "drop_up", name), need(figures, "drop_down", name)
    if not slope_up > 0 > slope_down:
        raise BenchError("%s: the ramps did not run both ways (%.3g and %.3g V/s)" % (name, slope_up, slope_down))

    # fit VP - S = slope/(2 pi fu) + (OUT - centre)/a0 - vos over both ramps
    centre = need(figures, "centre", name)
    rows, lags = [], []
    for ramp, slope in (("up", slope_up), ("down", slope_down)):
        for part in (1, 2):
            level = need(figures, "level_%s_%d" % (ramp, part), name)
            rows.append([slope, level - centre, -1.0])
            lags.append(need(figures, "lag_%s_%d" % (ramp, part), name))
    (inverse_omega, inverse_gain, vos), *_ = np.linalg.lstsq(np.array(rows), np.array(lags), rcond=None)
    if inverse_omega <= 0:
        raise BenchError("%s: VP - S does not follow the ramp, so no unity-gain frequency" % name)
    omega = 1.0 / inverse_omega

    # Hold the gain at 100 dB when the fit finds more, since that moves VP - S by under 2 uV
    # across a ramp, which the run does not resolve.
    gain = 1.0 / inverse_gain if inverse_gain > 1e-5 else 1e5
    capacitance = 0.5 * (abs(drop_up / slope_up) + abs(drop_down / slope_down)) / (k * r)
    trim_only = c0 + code * unit

    parameters = {
        "r": r,
        "k": k,
        "rc": need(resistance, "rc_ohm", "resistance"),
        "rdiv": need(resistance, "rdiv_ohm", "resistance"),
        "cfix": c0 + capacitance - trim_only,
        "cunit": unit,
        "cs": max(need(results["summing" + suffix], "c_ground", "summing"), 0.0),
        "t0": t0,
        "v1": v1,
        "tgap": max(float(np.mean(gaps)), 0.0),
        "fu": omega / (2 * math.pi),
        "a0": gain,
        "vos_a": vos,
        "vos_b": vos,
        # The model's regenerative node needs some hysteresis, so it keeps at least 0.1 mV.
        "vhys": max(need(results["comparators" + suffix], "handover_hysteresis_mv", "comparators") * 1e-3, 1e-4),
        "tpulse": need(results["one_shot" + suffix], "width_us", "one_shot") * 1e-6,
        "tswap": need(results["swap" + suffix], "swap_ns", "swap") * 1e-9,
    }
    progress("parameters at %s: %s" % (where, describe(parameters)))
    return parameters


def describe(parameters):
    return ", ".join("%s=%.6g" % (name, value) for name, value in parameters.items())


# Model runs

MODEL_DECK = """* fount_tally model at {code}, {input_mv} mV{cal_text}
.model ftm {module} {parameters}
VDD vdd 0 {vdd}
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
REN vdd en 1k
VCT ctrl 0 {input_v}
XSH sp sn 0 ctrl shunt_model
VCS cs 0 {cal_v}
{trim_sources}
NDUT vdd 0 sp sn vref en pulse slope ready cs t5 t4 t3 t2 t1 t0 ftm
CPL pulse 0 100f
.include {root}/benches/shunt_model.spice
.options method=gear reltol=1e-5
.tran {step}n {stop}u 0 {step}n
.control
save v(pulse)
run
meas tran ta when v(pulse)={half} rise={first}
meas tran tb when v(pulse)={half} rise={last}
let rate = {count}/(tb-ta)/1000
echo "pulse_khz = $&rate"
.endc
.end
"""


def write_model_init(folder):
    if not OSDI.exists():
        raise BenchError("missing %s: run make model" % OSDI)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi %s\n" % OSDI)


def step_ns(input_mv):
    """Step limit of a model run.

    At 20 ns the reversals land on the step grid and full scale reads 0.14% high, while 4 ns
    agrees with 1 ns within 0.003% from 1 to 50 mV. Below 5 mV the ramp is slow enough for
    proportionally longer steps.
    """
    return 4.0 * max(1.0, 5.0 / input_mv)


def model_rate(env, parameters, code, input_mv, cal=False, periods=2, name=None):
    """Pulse rate of the model in kHz over whole periods, after the first period."""
    name = name or "model_%d_%g%s" % (code, input_mv, "_cal" if cal else "")
    folder = env["dir"] / "model" / name
    folder.mkdir(parents=True, exist_ok=True)
    write_model_init(folder)
    vdd = env["vdd"]
    half_period_us = 10.0 * converter.FULL_SCALE_MV / input_mv
    first = 3
    pulses = 2 * periods
    stop_us = 20.0 + half_period_us * (first + pulses) * 1.2
    deck = MODEL_DECK.format(
        code=code, input_mv=input_mv, cal_text=" on the tap" if cal else "", module=MODULE,
        parameters=" ".join("%s=%.9g" % item for item in parameters.items()), vdd=vdd,
        input_v=input_mv * 1e-3, cal_v=vdd if cal else 0.0,
        trim_sources=converter.trim_sources(code, vdd), root=converter.ROOT,
        step="%.4g" % step_ns(input_mv), stop="%.1f" % stop_us, half=vdd / 2,
        first=first, last=first + pulses, count=pulses)
    path = folder / (name + ".sp")
    path.write_text(deck)
    log = folder / (name + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    figures = {}
    errors = []
    for line in log.read_text(errors="replace").splitlines():
        if line.lstrip().lower().startswith("error"):
            errors.append(line.strip())
        match = converter.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or errors:
        raise BenchError("%s failed (exit %d): %s; see %s" % (
            name, result.returncode, "; ".join(errors[:3]) or "no error line", log))
    return need(figures, "pulse_khz", name)


def model_delay_ns(env, parameters, code):
    """The model's T(50 mV) - T(25 mV)/2 from whole periods, in ns."""
    full = model_rate(env, parameters, code, converter.FULL_SCALE_MV)
    mid = model_rate(env, parameters, code, converter.FULL_SCALE_MV / 2)
    return (1.0 / full - 0.5 / mid) * 1e6


def search_code(env, parameters):
    """Code whose model full-scale rate lies nearest 100 kHz, by bisection on the falling rate."""
    rates = {}

    def rate(code):
        if code not in rates:
            rates[code] = model_rate(env, parameters, code, converter.FULL_SCALE_MV)
            progress("  model at code %d: %.4f kHz" % (code, rates[code]))
        return rates[code]

    low, high = converter.CODES[0], converter.CODES[-1]
    if rate(low) <= converter.TARGET_KHZ:
        return low, rate(low)
    if rate(high) >= converter.TARGET_KHZ:
        return high, rate(high)
    while high - low > 1:
        middle = (low + high) // 2
        if rate(middle) > converter.TARGET_KHZ:
            low = middle
        else:
            high = middle
    code = min((low, high), key=lambda each: abs(rate(each) - converter.TARGET_KHZ))
    return code, rate(code)
