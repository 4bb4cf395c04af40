"""Whole-circuit and block runs for the command benches."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# First-order transfer function
WINDOW_V = 0.4
FULL_SCALE_MV = 50.0
TARGET_KHZ = 100.0
CODES = range(64)


class BenchError(RuntimeError):
    pass


def environment():
    """Read the corner that signoff set."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def write_spiceinit(folder):
    """Write the kit's OSDI models and one solver thread beside the decks."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is unset, so the kit's OSDI models cannot be found")
    kit = Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / name
        if not path.exists():
            raise BenchError("missing kit model %s" % path)
        lines.append("osdi %s" % path)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(env, name, body):
    """Run one deck in its own folder and return the figures it echoed."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    text = "* %s at %s\n.include %s\n.include %s\n%s\n.end\n" % (
        name, env["corner"], env["header"], env["netlist"], body)
    deck.write_text(text)
    log = folder / (name + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    figures = {}
    errors = []
    for line in log.read_text(errors="replace").splitlines():
        if line.lstrip().lower().startswith("error"):
            errors.append(line.strip())
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or errors:
        raise BenchError("%s failed (exit %d): %s; see %s" % (
            name, result.returncode, "; ".join(errors[:3]) or "no error line", log))
    return figures


def need(figures, name, run):
    """Return one figure, failing if the deck did not print it."""
    value = figures.get(name)
    if value is None or math.isnan(value):
        raise BenchError("%s printed no %s" % (run, name))
    return value


def run_parallel(env, decks):
    """Run several decks at once, one ngspice thread each."""
    workers = min(len(decks), max(1, int(os.environ.get("FOUNT_TALLY_JOBS", "3"))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, env, name, body) for name, body in decks.items()}
        return {name: future.result() for name, future in futures.items()}


# Block measurements

RESISTANCE_DECK = """
.include {root}/benches/shunt_model.spice
XIS vdd 0 sp sn t50 0 vdd 0 0 vdd s vp vk input_switch
XDIV vref 0 t50 t100 t300 t500 reference_divider
VDD vdd 0 {vdd}
VREF vref 0 0.6
VSP sp 0 0.05
VSN sn 0 0
VS s 0 0
.control
op
let r = 0.05/i(VS)
let dv = v(t500) - v(t100)
let k = v(vk)/(0.05 - v(vp))
echo "r_ohm = $&r"
echo "window_v = $&dv"
echo "k_ratio = $&k"
.endc
"""

CAPACITANCE_DECK = """
XTR vdd 0 s out 0 b5 b4 b3 b2 b1 b0 trim_array
VDD vdd 0 {vdd}
{bits}
VS s 0 dc 0 ac 1
VO out 0 0
.control
ac lin 1 100k 100k
let c = abs(imag(i(VO)))/(2*3.14159265358979*100e3)
echo "c_farad = $&c"
.endc
"""


def bit_levels(code, vdd):
    return "\n".join("VB%d b%d 0 %g" % (bit, bit, vdd if code >> bit & 1 else 0.0) for bit in range(6))


def capacitance(blocks, code):
    return blocks["c0_farad"] + code * blocks["unit_farad"]


def compensation_s(blocks, code):
    """k*R*C, by which the tap VK shortens the delay at each reversal."""
    return blocks["k_ratio"] * blocks["r_ohm"] * capacitance(blocks, code)


def first_order_khz(blocks, code, input_mv, delay_s):
    """Pulse rate from R, C(code), the window, a delay at each reversal and the tap's compensation."""
    half_period = blocks["r_ohm"] * capacitance(blocks, code) * blocks["window_v"] / (input_mv * 1e-3)
    return 1e-3 / (half_period + 2.0 * (delay_s - compensation_s(blocks, code)))


def best_code(blocks, delay_s):
    """Code whose first-order full-scale rate lies nearest 100 kHz."""
    return min(CODES, key=lambda code: abs(first_order_khz(blocks, code, FULL_SCALE_MV, delay_s) - TARGET_KHZ))


# Whole circuit

CONVERTER_DECK = """
.include {root}/cells/fount_tally.spice
.include {root}/benches/shunt_model.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
REN vdd en 1k
VCT ctrl 0 {input_v}
XSH sp sn 0 ctrl shunt_model
{trim_sources}
VCS css 0 pwl(0 0 10u {cal_v})
RCS css cs 1k
XDUT vdd 0 sp sn vref en pulse slope ready cs t5 t4 t3 t2 t1 t0 fount_tally
CPL pulse 0 100f
.options method=gear reltol=1e-4 chgtol=3e-16
* Limit the step to 20 ns, since 100 ns steps across a comparator edge stopped runs with
* "timestep too small" at random edges.
.tran 100n {stop_us}u 0 20n
.control
save v(pulse) v(slope) v(xdut.out) v(xdut.vk) v(xdut.t500) v(xdut.xin.p1s) i(VDD) {saves}
run
{measures}
* time points and CPU time of the run, for the CI budget
rusage all
.endc
"""

RATE_MEASURES = """
meas tran ta when v(pulse)=0.6 rise={first}
meas tran tb when v(pulse)=0.6 rise={last}
let rate = {count}/(tb-ta)/1000
echo "pulse_khz = $&rate"
meas tran wa trig v(pulse) val=0.6 rise={first} targ v(pulse) val=0.6 fall={first}
let width = wa*1e6
echo "pulse_width_us = $&width"
"""

HALVES_MEASURES = """
meas tran tm when v(pulse)=0.6 rise={middle}
let first_half = {half}/(tm-ta)/1000
let second_half = {half}/(tb-tm)/1000
let halves = 100*(second_half/first_half - 1)
echo "first_half_khz = $&first_half"
echo "second_half_khz = $&second_half"
echo "halves_pct = $&halves"
"""

DELAY_MEASURES = """
let excess = v(xdut.out) - v(xdut.vk) - v(xdut.t500)
meas tran tgate when v(xdut.xin.p1s)={half} rise=3
* Take the last crossing before the gate edge, since the reversal itself steps OUT - VK back
* across the tap once more.
meas tran tcross when excess=0 rise=last to=$&tgate
let delay = (tgate - tcross)*1e9
echo "delay_ns = $&delay"
"""


def trim_sources(code, vdd):
    lines = []
    for bit in range(5, -1, -1):
        level = vdd if code >> bit & 1 else 0.0
        lines.append("VT%d t%ds 0 pwl(0 0 10u %g)" % (bit, bit, level))
        lines.append("RT%d t%ds t%d 1k" % (bit, bit, bit))
    return "\n".join(lines)


def converter_deck(env, code, input_mv, cal, first=4, pulses=4, stop_us=None, delay=False, saves="", extra=""):
    """Whole-circuit deck that counts pulses first to first + pulses.

    A pulse comes at each half period, so the window holds whole periods, and a window of two
    periods or more also gives the rate over each of its halves.
    """
    if pulses % 2:
        raise BenchError("a window of %d pulse intervals does not hold whole periods" % pulses)
    vdd = env["vdd"]
    half_period_us = 10.0 * FULL_SCALE_MV / input_mv
    # The first pulse comes about 25 us plus 0.6 of a half period after the supply ramp starts
    # (23 to 32 us at full scale, 120 to 150 us at 2.5 mV), and the run ends 6% of the window
    # after the last counted pulse is due.
    if stop_us is None:
        stop_us = 35.0 + half_period_us * (first + pulses - 0.4) * 1.06
    measures = RATE_MEASURES.format(first=first, last=first + pulses, count=pulses)
    if pulses % 4 == 0:
        measures += HALVES_MEASURES.format(middle=first + pulses // 2, half=pulses // 2)
    if delay:
        measures += DELAY_MEASURES.format(half=vdd / 2)
    return CONVERTER_DECK.format(
        root=ROOT, vdd=vdd, input_v=input_mv * 1e-3, trim_sources=trim_sources(code, vdd),
        cal_v=vdd if cal else 0.0, stop_us="%.0f" % stop_us, measures=measures + extra, saves=saves)


def report(name, value):
    print("%s = %.6g" % (name, value), flush=True)


def report_halves(runs):
    """Print each run's change from the first to the second half of its window, then the largest."""
    changes = {}
    for name, figures in runs.items():
        changes[name] = need(figures, "halves_pct", name)
        report("%s_halves_pct" % name, changes[name])
    report("settled_pct", max(changes.values(), key=abs))


def progress(text):
    print("# " + text, file=sys.stderr, flush=True)


def run(main):
    """Run a command bench, exiting non-zero with the reason when a simulation fails."""
    try:
        main()
    except BenchError as error:
        progress("error: %s" % error)
        raise SystemExit(1)


# Reversal delay on the blocks

BLOCK_DELAY_DECK = """
XBIAS vdd 0 vdd ready iba ibb ibw ibh ibwd ibos bias
XDIV vref 0 t50 t100 t300 t500 reference_divider
XWIN vdd 0 out 0 t100 t500 ibw slope slope_n window_comparator
XPG vdd 0 slope 0 0 ph1 ph1_n ph2 ph2_n inta inta_n nula nula_n intb intb_n nulb nulb_n phase_generator
XIN vdd 0 0 0 t50 0 ph1 ph1_n ph2 ph2_n s 0 vk input_switch
XLA vdd 0 iba load_mirror
XLB vdd 0 ibb load_mirror
XLH vdd 0 ibh load_mirror
XLW vdd 0 ibwd load_mirror
XLO vdd 0 ibos load_mirror
VDD vdd 0 pwl(0 0 10u {vdd})
VREF vref 0 0.6
VS s 0 0
VOUT out_s 0 pwl(0 0.05 20u 0.05 36.25u 0.7 50u 0.7)
ROUT out_s out 1k
.subckt load_mirror VDD VSS IB
XM IB IB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends load_mirror
.options method=gear reltol=1e-4 chgtol=3e-16
.tran 100n 50u
.control
save v(out) v(t500) v(xin.p1s)
run
let excess = v(out) - v(t500)
meas tran tcross when excess=0 rise=1
meas tran tgate when v(xin.p1s)={half} rise=1 from=$&tcross
let delay = (tgate - tcross)*1e9
echo "block_delay_ns = $&delay"
.endc
"""
