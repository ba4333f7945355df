import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from polfrac import blocks as block_benches
from polfrac import flow
from polfrac import measure, wiring
from polfrac.model import BANDS, BASE_MODULUS, Blocks, Drive, Synthesiser
from polfrac.raw import read_raw

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
INTEGER = 29
FRACTION = 0xB00000
WORD_BITS = 24
PUMP_CODE = 8

# band 0 is the highest; the channel sits near the middle of band 7 at tt
BAND_GUESS = 7
TUNING_POINTS = (0.45, 0.70)
VCTRL_WINDOW = (0.30, 0.85)
BAND_STEP_HZ = 45e6
STEP_PS = 4.0
# the varactor and bank bias nodes settle with time constants near 100 ns after the tank starts
SETTLE_NS = 200
# a varactor gate held off its settled bias at the start, so the tank starts at once
KICK_NODE, KICK_V = "xvco.gatep_high", 0.25
SECANT_HZ = 0.5e6
SECANT_TRIES = 8
# fit points either side of the channel's vctrl, for the behavioural oscillator
FIT_SPAN_V = 0.12
TABLE_SPAN_V = 0.3
DIVIDER_A = 6.4e-3
# the regulator's slow nodes: reference filter, integrator, pass gate
REGULATOR_NODES = {"xldo.vr", "xldo.o1", "xldo.x", "xldo.xz", "xldo.g"}

# chain run: p held at 0, as the logic's reset holds it; the loop starts from this run's state
CHAIN_NS = 15
CHAIN_RUNNING_NS = 3
CHAIN_INPUT_NODES = {"xdivider.ckp", "xdivider.ckn", "xdivider.vb"}
# leads of the p changes before the divider's edges in the modulus-window run, and the p values
WINDOW_LEADS_NS = (1.2, 0.2, 0.8, 0.4)
WINDOW_P = (1, 2, 1, 2)
# each run's first divider edge, so that the reference can start from mid-rail half a period before
FIRST_EDGE_NS = 5.5
EDGE_PS = 50
RESET_S = 0.5e-9
# the reference buffer's coupled input as in a square wave's high half, so that it starts resolved: left at
# its switching point by the operating point, it gave a false detector edge within 0.4 ns
REFERENCE_INPUT = "xpfdcp.xrb.a"
DTC_PULSES = 5
# div's high time in oscillator periods, at least as the chain's stretch stage gives, and as the behavioural divider has
DIVIDER_HIGH_PERIODS = 3

SETTLING_CYCLES = 130
SETTLING_ERROR_PS = 150
# the settling run's largest step: the transistor blocks' edges set the rest
SETTLING_STEP_PS = 250
# the behavioural divider's control segments, one a modulus, and its digital delays
SEGMENT_V = 10
# the settling run's first count, with p at 2 from the latches' initial state
FIRST_MODULUS = 30
TICK_S = 1e-12
CYCLES = 10
CYCLES_ERROR_PS = 30
LOGIC_INPUT_F = 10e-15
# no nodeset on these: KLU has no diagonal entry for a node that only a B-source or only kit resistors touch
NODESET_SKIPPED = {"reset", "xtop.xoutbuf.top1"}
# phase errors nearer than this to the zero-charge point or to zero are not judged for sign
GUARD_S = 2e-12
CHARGE_TANK_PERIODS = 8
CURVE_PS = (-200, -120, -80, -60, -45, -35, -28, -22, -17, -13, -10, -7, -5, -4, -3, -2, -1, -0.5, 0, 0.5, 1, 2, 3, 4, 5,
            7, 10, 13, 17, 22, 28, 35, 45, 60, 80, 120, 200)
PRESET_NODES = ["vctrl", "xpfdcp.vcp", "xpfdcp.xlf.z"]
# the detector's set latches and their buffers, idle
IDLE_LOW = ["up", "dn", "xpfdcp.xpfd.xu", "xpfdcp.xpfd.xd"]
IDLE_HIGH = ["xpfdcp.xpfd.xub", "xpfdcp.xpfd.xdb"]

DYNAMIC = ["p1", "p0", *(f"code{bit}" for bit in range(9, -1, -1))]
STATIC = [*(f"band{bit}" for bit in range(3, -1, -1)), *(f"icp{bit}" for bit in range(3, -1, -1)), "hold", "hsel1", "hsel0",
          *(f"trim{bit}" for bit in range(block_benches.TRIM_BITS - 1, -1, -1)), "en", "pre_en"]

CPU = {}
DECKS = {}
REVERSALS = {}
SETTLING_PATH = {}


class LoopError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("corner", "dir", "header", "netlist", "vdd", "vddh")}
    except KeyError as missing:
        raise LoopError(f"{missing} is not set; run this bench through signoff") from None


def channel_hz():
    return REFERENCE_HZ * (INTEGER + FRACTION / 2 ** WORD_BITS)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, name, text, minutes, part="blocks"):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = children_cpu()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran out of time on {name}") from None
    spent = children_cpu() - started
    CPU[part] = CPU.get(part, 0.0) + spent
    DECKS[name] = DECKS.get(name, 0.0) + spent
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    # Icarus cannot step back when ngspice rejects an analog step after it has moved on; it takes the inputs
    # late by at most that step, which the divider's count tolerates and the oscillator-clocked flip-flop retimes
    reversal = re.compile(r"(?m)^Error: time reversal \(.*\) in Icarus Shim VPI!\n?")
    REVERSALS[name] = len(reversal.findall(done.stderr))
    text = reversal.sub("", done.stdout + done.stderr)
    # ngspice drops a preset on a missing node with only a warning, so a renamed node would start unset
    if done.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|^Warning : IC on non-existent node", text):
        raise LoopError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return done.stdout


def measured(output, name):
    """The value that ngspice printed for a measure, or None where it failed or is absent."""
    found = re.search(rf"(?m)^\s*{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", output, re.I)
    return float(found[1]) if found else None


def includes(settings, root):
    return "\n".join([f".include {settings['header']}", f".include {settings['netlist']}",
                      *(f".include {root / 'spice' / group}.spice" for group in ("divider", "pfdcp", "polfrac"))])


def kit_cells():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def initial_conditions(nodes):
    return ".ic " + "\n+ ".join(f"v({node})={volts:.6g}" for node, volts in sorted(nodes.items()))


def prefixed(nodes, prefix):
    return {f"{prefix}{node}": volts for node, volts in nodes.items()}


# oscillator

def oscillator_deck(settings, root, band, vctrl, start, stop_ns, control):
    """Oscillator at one band and a held vctrl, loaded as in the loop; vsense carries the regulator's load."""
    vdd = float(settings["vdd"])
    levels = "\n".join(f"vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(3, -1, -1))
    return f"""* oscillator at band {band}, vctrl {vctrl:.4f}
{includes(settings, root)}
vvddh vddh 0 {settings['vddh']}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xldo en iref vreg vddh 0 ldo
viref iref 0 0.5
vsense vreg load 0
vtune vctrl 0 {vctrl} ac 1
{levels}
xvco vctrl b3 b2 b1 b0 tankp tankn load 0 vco
xoutbuf tankp tankn outp outn load 0 outbuf
cloadp outp 0 250f
cloadn outn 0 250f
* divider input and current, as its bench measured them, and the same wire as in the top
rdivider load 0 {2.5 / DIVIDER_A:.1f}
cdividerp tankp 0 3f
cdividern tankn 0 3f
cwiretankp tankp 0 40f
cwiretankn tankn 0 40f
{initial_conditions(start) if start else ''}
.option method=trap
{control}
.end
"""


def kick(settings, root, folder):
    """The varactor gate's operating point with the start offset, for a tank whose slow nodes are not preset."""
    control = ".control\nop\nprint v(xvco.biashigh)\n.endc"
    output = ngspice(folder, "kick", oscillator_deck(settings, root, BAND_GUESS, 0.5, {}, 0, control), minutes=5)
    bias = measured(output, r"v\(xvco\.biashigh\)")
    if bias is None:
        raise LoopError("no varactor bias at the operating point")
    return {KICK_NODE: bias + KICK_V}


def tuning_load(settings, root, folder, band, vctrl):
    """Capacitance that the oscillator's tuning input presents at 1 MHz, at its operating point."""
    control = ".control\nop\nac lin 1 1meg 1meg\nlet c = -imag(i(vtune)) / (2 * pi * 1e6)\nprint c\n.endc"
    output = ngspice(folder, "tuning_load", oscillator_deck(settings, root, band, vctrl, {}, 0, control), minutes=5)
    load = measured(output, "c")
    if load is None or not 0 < load < 10e-12:
        raise LoopError(f"the tuning input's capacitance reads {load}")
    return load


def tank_frequency(settings, root, folder, band, vctrl, start, part="blocks"):
    """Frequency over tank periods 20 to 40 of a short run."""
    control = (f".tran {STEP_PS}p 12n 0 {STEP_PS}p\n.meas tran first when v(tankp)=v(tankn) rise=20\n"
               ".meas tran last when v(tankp)=v(tankn) rise=40")
    output = ngspice(folder, f"tank_b{band}_{vctrl:.4f}", oscillator_deck(settings, root, band, vctrl, start, 12, control), minutes=10, part=part)
    first, last = measured(output, "first"), measured(output, "last")
    if first is None or last is None:
        raise LoopError(f"the oscillator did not run at band {band}, vctrl {vctrl:.4f}")
    return 20 / (last - first)


def calibrate_band(settings, root, folder, start):
    """The band that puts the channel inside the tuning window, from two points a band of a tank not yet settled."""
    target = channel_hz()
    band = BAND_GUESS
    for _ in range(4):
        low, high = (tank_frequency(settings, root, folder, band, volts, start) for volts in TUNING_POINTS)
        slope = (high - low) / (TUNING_POINTS[1] - TUNING_POINTS[0])
        if slope <= 0:
            raise LoopError(f"the oscillator's frequency falls with vctrl at band {band}")
        vctrl = TUNING_POINTS[0] + (target - low) / slope
        if VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
            return band, vctrl, slope
        # jump by the bands that the error spans; band 0 is the highest
        centre = low + slope * (sum(VCTRL_WINDOW) / 2 - TUNING_POINTS[0])
        jump = round((target - centre) / BAND_STEP_HZ) or (1 if target > centre else -1)
        band = min(15, max(0, band - jump))
    raise LoopError(f"no band puts {target / 1e9:.4f} GHz inside vctrl {VCTRL_WINDOW}")


def settle_tank(settings, root, folder, band, vctrl, start):
    """Node voltages of the oscillator, regulator and buffer averaged over the last 5 ns of a long run, with its
    settled frequency, regulator load and tank swing."""
    control = f".control\nset filetype=binary\ntran {STEP_PS}p {SETTLE_NS}n 0 {STEP_PS}p\nwrite settle.raw all\n.endc"
    ngspice(folder, "settle", oscillator_deck(settings, root, band, vctrl, start, SETTLE_NS, control), minutes=15)
    vectors = read_raw(folder / "settle.raw")
    (folder / "settle.raw").unlink()
    t = vectors["time"]
    end = t >= t[-1] - 5e-9
    nodes = {name[2:-1]: float(np.mean(values[end])) for name, values in vectors.items()
             if name.startswith("v(x") and "#" not in name and name[2:-1].split(".")[0] in ("xvco", "xldo")}
    # the oscillator's own nets, less those on its DC path (coils and tail), whose averages disagree with the
    # inductors' DC current at the operating point and stalled the HBTs at the start
    kept = {node: volts for node, volts in nodes.items() if node in REGULATOR_NODES
            or (node.count(".") == 1 and node.startswith("xvco.") and node not in ("xvco.coilp", "xvco.coiln", "xvco.tail"))}
    edges = measure.crossings(t, vectors["v(tankp)"] - vectors["v(tankn)"], 0.0, "rise")
    late = edges[edges > t[-1] - 20e-9]
    if late.size < 20:
        raise LoopError("the long oscillator run did not oscillate")
    swing = float(np.max(vectors["v(tankp)"][end]) - np.min(vectors["v(tankp)"][end])) / 2
    start = tank_start(vectors["v(xvco.coilp)"][end], vectors["v(xvco.coiln)"][end])
    return {"nodes": kept, "start": start, "frequency_hz": (late.size - 1) / (late[-1] - late[0]),
            "load_a": float(np.mean(vectors["i(vsense)"][end])), "vreg_v": float(np.mean(vectors["v(vreg)"][end])), "swing_v": swing}


def tank_start(coilp, coiln):
    """Tank presets for a start at a rising zero crossing, from the coils' inner nodes over whole periods or more.

    There the coils carry their peak current, which the operating point can only hold as a differential across
    their resistance; the coil nodes' differential swing is that resistance's drop at the peak."""
    coilp, coiln = np.asarray(coilp, dtype=float), np.asarray(coiln, dtype=float)
    if coilp.size < 2 or coilp.shape != coiln.shape or not np.all(np.isfinite(coilp + coiln)):
        raise LoopError("no coil voltages for the tank's start")
    drop = coiln - coilp
    peak = float(np.max(drop) - np.min(drop)) / 2
    if peak <= 0:
        raise LoopError("the coils carry no swing")
    middle = float(np.mean(coilp + coiln)) / 2
    return {"tankp": middle - peak / 2, "tankn": middle + peak / 2}


def secant(measure_at, target, first, second, tolerance=SECANT_HZ, tries=SECANT_TRIES):
    """vctrl at which measure_at(vctrl) is within tolerance of target, by the secant method; returns it and the points."""
    points = [(first, measure_at(first))]
    if abs(points[0][1] - target) <= tolerance:
        return first, points
    points.append((second, measure_at(second)))
    for _ in range(tries):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - target) <= tolerance:
            return v1, points
        if f1 == f0:
            raise LoopError(f"the oscillator's frequency does not move between vctrl {v0:.4f} and {v1:.4f}")
        step = (target - f1) * (v1 - v0) / (f1 - f0)
        v2 = v1 + float(np.clip(step, -0.15, 0.15))
        if not VCTRL_WINDOW[0] - 0.1 <= v2 <= VCTRL_WINDOW[1] + 0.1:
            raise LoopError(f"the secant search left the tuning window at vctrl {v2:.4f}")
        points.append((v2, measure_at(v2)))
    if abs(points[-1][1] - target) <= tolerance:
        return points[-1][0], points
    raise LoopError(f"the secant search ended {(points[-1][1] - target) / 1e6:.2f} MHz from the channel")


def oscillator_table(points, centre):
    """A quadratic through the measured (vctrl, hz) points, tabulated about centre, with its largest misfit."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 3 or np.unique(points[:, 0]).size < 3:
        raise LoopError("the oscillator fit needs three vctrl points at least")
    fit = np.polyfit(points[:, 0] - centre, points[:, 1], 2)
    misfit = float(np.max(np.abs(np.polyval(fit, points[:, 0] - centre) - points[:, 1])))
    vctrl = centre + np.linspace(-TABLE_SPAN_V, TABLE_SPAN_V, 25)
    hz = np.polyval(fit, vctrl - centre)
    if np.any(np.diff(hz) <= 0):
        raise LoopError("the fitted oscillator's frequency does not rise with vctrl over the table")
    return vctrl, hz, misfit


def logic_loads(ports):
    """The logic's load on each of its inputs: make flow's routed design gives each an input buffer
    (sg13g2_buf_1) and its wire, 0.01 pF in all."""
    return "\n".join(f"cload_{port} {port} 0 {LOGIC_INPUT_F * 1e15:g}f" for port in ports)


# divider chain

def smooth_steps(vdd, levels, times, edge_s=23e-12):
    """A B-source expression stepping through levels (0 or 1) at times, with tanh edges: pwl breakpoints stall the HBTs."""
    terms = [f"{vdd * levels[0]:.4g}"]
    for before, after, moment in zip(levels, levels[1:], times):
        if after != before:
            terms.append(f"{vdd * (after - before):+.4g}*0.5*(1+tanh((time-{moment:.6e})/{edge_s:.3e}))")
    return "".join(terms)


def chain_deck(settings, root, tank, p_levels, p_times, stop_ns, save):
    vdd = float(settings["vdd"])
    hz = channel_hz()
    p1 = [level >> 1 & 1 for level in p_levels]
    p0 = [level & 1 for level in p_levels]
    return f"""* divider chain from power-up at the channel's frequency and the tank's swing
{includes(settings, root)}
vvreg vreg 0 pwl(0 0 1n {tank['vreg_v']:.4f})
vvdd vdd 0 pwl(0 0 1n {vdd})
vinp sp 0 sin({tank['vreg_v']:.4f} {tank['swing_v']:.4f} {hz:.9g} 0 0 0)
vinn sn 0 sin({tank['vreg_v']:.4f} {tank['swing_v']:.4f} {hz:.9g} 0 0 180)
rsp sp inp 50
rsn sn inn 50
bp1 p1s 0 v = {smooth_steps(vdd, p1, p_times)}
bp0 p0s 0 v = {smooth_steps(vdd, p0, p_times)}
rp1 p1s p1 50
rp0 p0s p0 50
xdivider inp inn p1 p0 0 div pre prescaler2 prescaler1 prescaler0 vreg vdd 0 divider
cdiv div 0 15f
{logic_loads(["prescaler2", "prescaler1", "prescaler0"])}
.option method=trap
.control
set filetype=binary
tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p
write chain.raw {save}
.endc
.end
"""


def divider_edges(vectors, vdd):
    return measure.crossings(vectors["time"], vectors["v(div)"], vdd / 2, "fall")


def divider_delay(edges, inputs, period):
    """Delay from the input's rising crossing to the divider's falling edge, within one input period."""
    if edges.size == 0 or inputs.size == 0:
        raise LoopError("the chain run gave no edges")
    place = np.searchsorted(inputs, edges) - 1
    if np.any(place < 0):
        raise LoopError("a divider edge came before the first input edge")
    delay = np.median(edges - inputs[place]) % period
    return float(delay)


def fall_time(t, v, vdd, edge):
    """Full-swing fall time of the edge at time edge, from its 80% and 20% crossings."""
    window = (t > edge - 0.3e-9) & (t < edge + 0.3e-9)
    high = measure.crossings(t[window], v[window], 0.8 * vdd, "fall")
    low = measure.crossings(t[window], v[window], 0.2 * vdd, "fall")
    if high.size != 1 or low.size != 1:
        raise LoopError("the divider's falling edge is not clean")
    return float(low[0] - high[0]) / 0.6


def chain_state(vectors, moment):
    """The divider's node voltages at moment, named as in the top, for presets.

    The input's coupling and bias nodes start from the operating point, and so do the kit capacitors' inner
    plates (node 1, 55 mohm from the outer terminal): a plate preset forces the net outside it. The input
    coupling plates at the sine's instant held the tank 0.35 V apart against its 1.2 ohm coils at the operating
    point, so the coils started with 140 mA, seven times their peak, and the oscillator's HBTs stalled at
    ff_cold; the supply filter's plate forced vreg to the chain run's level."""
    t = vectors["time"]
    state = {}
    for name, values in vectors.items():
        if not name.startswith("v(xdivider.") or "#" in name:
            continue
        node = name[2:-1]
        if node in CHAIN_INPUT_NODES or node.rsplit(".", 1)[-1] == "1":
            continue
        state[f"xtop.{node}"] = float(np.interp(moment, t, values))
    return state


def measure_divider(settings, root, folder, tank):
    """The chain's state for the transistor run, its delay, output fall time and modulus window."""
    vdd = float(settings["vdd"])
    hz = channel_hz()
    period = 1 / hz
    ngspice(folder, "chain", chain_deck(settings, root, tank, [0], [], CHAIN_NS, "all"), minutes=10)
    vectors = read_raw(folder / "chain.raw")
    t = vectors["time"]
    edges = divider_edges(vectors, vdd)
    edges = edges[edges > CHAIN_RUNNING_NS * 1e-9]
    inputs = measure.crossings(t, vectors["v(inp)"] - vectors["v(inn)"], 0.0, "rise")
    if edges.size < 2 or np.any(np.abs(np.diff(edges) * hz - BASE_MODULUS) > 0.1):
        raise LoopError(f"the chain did not divide by {BASE_MODULUS} with p at 0")
    delay = divider_delay(edges, inputs, period)
    fall = fall_time(t, vectors["v(div)"], vdd, edges[-1])
    # the loop starts from the chain's state at the input's rising zero crossing FIRST_EDGE_NS or more before
    # its last edge, the tank's phase at the start
    rising = inputs[inputs <= edges[-1] - FIRST_EDGE_NS * 1e-9]
    if rising.size == 0 or rising[-1] < CHAIN_RUNNING_NS * 1e-9:
        raise LoopError("the chain run is too short for its start state")
    state = chain_state(vectors, rising[-1])
    (folder / "chain.raw").unlink()

    # p changes placed before predicted edges, then judged from the edges that came
    times, predicted, p = [], edges[0], 0
    for lead, after in zip(WINDOW_LEADS_NS, WINDOW_P):
        while predicted - lead * 1e-9 < CHAIN_RUNNING_NS * 1e-9:
            predicted += BASE_MODULUS * period
        times.append(predicted - lead * 1e-9)
        predicted += (BASE_MODULUS + (after if lead >= 0.5 else p)) * period
        p = after
    stop_ns = (predicted + (BASE_MODULUS + 3) * period) * 1e9 + 0.5
    ngspice(folder, "window", chain_deck(settings, root, tank, [0, *WINDOW_P], times, stop_ns, "v(div) v(inp) v(inn)"), minutes=15)
    vectors = read_raw(folder / "chain.raw")
    (folder / "chain.raw").unlink()
    edges = divider_edges(vectors, vdd)
    leads, taken = [], []
    levels = [0, *WINDOW_P]
    for index, moment in enumerate(times):
        after = edges[edges > moment]
        if after.size < 2:
            raise LoopError("the window run ended before the edges it judges")
        # a change inside the window may set one bit and not the other, so any other count is a miss too
        count = round((after[1] - after[0]) * hz)
        leads.append(after[0] - moment)
        taken.append(count == BASE_MODULUS + levels[index + 1])
    try:
        window = measure.modulus_window(leads, taken)
    except ValueError as problem:
        raise LoopError(f"modulus window: {problem}") from None
    return {"state": state, "delay_s": delay, "fall_s": fall, "window_s": window, "leads": leads, "taken": taken}


def dtc_state(settings, root, folder, divider):
    """The DTC's node voltages with its input low, after a few divider pulses at code 0.

    At the operating point the plates of bits that are off sit at 0 V; the first falling taps then pull them
    below ground, which turns their switches on backwards, and at ss_hot the first two one-period pulses from
    the divider did not pass. Their periodic state is preset instead."""
    vdd = float(settings["vdd"])
    high = DIVIDER_HIGH_PERIODS / channel_hz()
    edge = divider["fall_s"]
    points = ["0 0"]
    for index in range(DTC_PULSES):
        rise = 1e-9 + index * PERIOD
        points.append(f"{rise:.6e} 0 {rise + edge:.6e} {vdd} {rise + high:.6e} {vdd} {rise + high + edge:.6e} 0")
    stop = 1e-9 + DTC_PULSES * PERIOD
    codes = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    text = f"""* dtc from its operating point through divider pulses at code 0
{includes(settings, root)}
vvdd vdd 0 {vdd}
vdiv div 0 pwl({' '.join(points)})
{chr(10).join(f'vcode{bit} code{bit} 0 0' for bit in range(10))}
xdtc div {codes} delayed vdd 0 dtc
cwiredelayed delayed 0 5f
xpd delayed divp vdd 0 pulse
.option method=trap
.control
set filetype=binary
tran 1p {stop:.6e} 0 5p
write dtc_state.raw all
.endc
.end
"""
    ngspice(folder, "dtc_state", text, minutes=10)
    vectors = read_raw(folder / "dtc_state.raw")
    (folder / "dtc_state.raw").unlink()
    t = vectors["time"]
    outputs = measure.crossings(t, vectors["v(delayed)"], vdd / 2, "fall")
    if outputs.size < 2:
        raise LoopError(f"the DTC passed {outputs.size} of {DTC_PULSES} divider pulses from its operating point")
    return {name[2:-1]: float(values[-1]) for name, values in vectors.items()
            if name.startswith("v(xdtc.") and name.count(".") == 1}


# logic and reference

def logic_words(gain):
    """Words that the logic wrapper reads at start: integer, fraction, DTC gain."""
    return "\n".join(f"{word:06x}" for word in (INTEGER, FRACTION, gain)) + "\n"


def register_bits(band):
    """Static register bits of the run: band, pump code, hold off, offset trim at 0, regulator on, count clock off."""
    bits = {f"band{bit}": band >> bit & 1 for bit in range(4)} | {f"icp{bit}": PUMP_CODE >> bit & 1 for bit in range(4)}
    return bits | {"hold": 0, "hsel1": 0, "hsel0": 0} | {f"trim{bit}": 0 for bit in range(block_benches.TRIM_BITS)} | {"en": 1, "pre_en": 0}


def reference_points(vdd, first_s, stop_s):
    """The reference: high from the start, a fall half a period before first_s (the logic's first clock), a rise
    at first_s (the detector's first edge) and a square wave after; 50 ps edges. With no first_s it stays high."""
    edge = EDGE_PS * 1e-12
    points = [(0.0, vdd)]
    if first_s is not None:
        moment, level = first_s - PERIOD / 2, 0.0
        while moment < stop_s:
            points += [(moment, points[-1][1]), (moment + edge, level)]
            moment += PERIOD / 2
            level = vdd - level
    return " ".join(f"{moment:.6e} {level:.4g}" for moment, level in points)


def reset_expression(vdd):
    """High at the operating point, then a falling edge so that the registers reset, and a release before the
    logic's first clock; smooth steps, since breakpoints in the first nanosecond stalled the oscillator's start."""
    return smooth_steps(vdd, [1, 0, 1], [RESET_S, RESET_S + 0.1e-9], 10e-12)


def logic_lines(vdd, band, ties):
    """The logic in Icarus with kit buffers as its output drivers, and tie cells for the static bits in ties."""
    controls = DYNAMIC + [name for name in STATIC if name in ties]
    digital = " ".join(f"d_{name}" for name in DYNAMIC)
    driven = " ".join(f"a_{name}" for name in DYNAMIC)
    buffers = "\n".join(f"xdrive_{name} {name} a_{name} vdd 0 sg13g2_buf_1" for name in DYNAMIC)
    tied = "\n".join(f"xtie_{name} {name} vdd 0 sg13g2_tie{'hi' if value else 'lo'}"
                     for name, value in register_bits(band).items() if name in ties)
    return controls, f"""* XSPICE's default output delay of 1 ns moved p into the divider's window, so the logic's is 10 ps
asample [ref reset] [d_ref d_reset] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_ref d_reset] [{digital}] logic
.model logic d_cosim simulation="ivlng" sim_args=["./loop_logic.vvp"] delay=10p
adrive [{digital}] [{driven}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p
{buffers}
{tied}
"""


# the settling run

def supplies_and_reference(settings, root, vdd, first_s, stop_s):
    """Models, cells, both rails, the reference through 50 ohm and the logic's reset, for both runs."""
    return f"""{includes(settings, root)}
.include {kit_cells()}
vvddh vddh 0 {settings['vddh']}
vvdd vdd 0 {vdd}
vreference source 0 pwl({reference_points(vdd, first_s, stop_s)})
rreference source refin 50
breset reset 0 v = {reset_expression(vdd)}"""


def divided_oscillator(vdd, fit, divider, count):
    """Oscillator and divider as one oscillator at the fitted tank frequency over the modulus.

    Its control is vctrl plus SEGMENT_V for each unit of p, and the table's segments hold the tank's frequency
    over each modulus, so the phase it integrates is the tank's over the count. A count ends where that phase
    wraps; the next count's modulus is latched there from p as held a modulus window before div's edge, as
    the chain takes it. div is high for the count's last DIVIDER_HIGH_PERIODS tank periods at FIRST_MODULUS.
    count is the tank periods already counted at the start, of a first count of FIRST_MODULUS."""
    vctrl, hz = fit
    cntl = " ".join(f"{volts + SEGMENT_V * p:.5f}" for p in range(4) for volts in vctrl)
    freq = " ".join(f"{value / (BASE_MODULUS + p):.9e}" for p in range(4) for value in hz)
    # the old divider counted the fitted oscillator's rising edges, half a period after its phase 0
    phase = (count + 0.5) / FIRST_MODULUS
    high = DIVIDER_HIGH_PERIODS / FIRST_MODULUS
    first = FIRST_MODULUS - BASE_MODULUS
    if not 0 <= phase < 1 - high:
        raise LoopError(f"the divider cannot start {count} periods into its count")
    # div's midpoint follows the count's end by the chain's delay, half a fall time into the bridge's ramp; the
    # oscillator's own output delays do not act
    lag = divider["delay_s"] - divider["fall_s"] / 2
    while lag < TICK_S:
        lag += 1 / channel_hz()
    # the latch clocks a tick after the count's end
    hold = divider["window_s"] - divider["delay_s"] + TICK_S
    if hold < TICK_S:
        raise LoopError(f"a modulus window of {divider['window_s'] * 1e12:.0f} ps is shorter than the chain's delay")
    return f"""bcontrol control 0 v = v(vctrl) + {SEGMENT_V}*(2*v(m1) + v(m0))
aosc control d_count oscillator
.model oscillator d_osc cntl_array=[{cntl}]
+ freq_array=[{freq}]
+ duty_cycle={high:.6f} init_phase={360 * phase:.4f} rise_delay={TICK_S:.0e} fall_delay={TICK_S:.0e}
* the count ends at d_count's fall
adelay d_count d_div divider_delay
.model divider_delay d_buffer rise_delay={lag:.4e} fall_delay={lag:.4e}
adivout [d_div] [div] divider_out
.model divider_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={divider['fall_s']:.4e} t_fall={divider['fall_s']:.4e}
* next modulus; it takes effect 3.5 ps after the count's end, which moves the next count's end by about 0.1 ps
awrap d_count d_wrap wrap
.model wrap d_inverter rise_delay={TICK_S:.0e} fall_delay={TICK_S:.0e}
ahold1 d_p1 d_held1 hold
ahold0 d_p0 d_held0 hold
.model hold d_buffer rise_delay={hold:.4e} fall_delay={hold:.4e}
alatch1 d_held1 d_wrap null null d_m1 null latch_high
alatch0 d_held0 d_wrap null null d_m0 null latch_low
* a flip-flop's output delay is its clock delay plus its rise or fall delay
.model latch_high d_dff clk_delay={TICK_S:.0e} rise_delay={TICK_S:.0e} fall_delay={TICK_S:.0e} ic={first >> 1 & 1}
.model latch_low d_dff clk_delay={TICK_S:.0e} rise_delay={TICK_S:.0e} fall_delay={TICK_S:.0e} ic={first & 1}
amodulus [d_m1 d_m0] [m1 m0] modulus
.model modulus dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={TICK_S:.0e} t_fall={TICK_S:.0e}"""


def settling_deck(settings, root, band, tank, fit, divider, first_s, stop_s, load_f, start, count):
    vdd = float(settings["vdd"])
    ties = {"icp3", "icp2", "icp1", "icp0", "hold", "hsel1", "hsel0", "en", *(f"trim{bit}" for bit in range(block_benches.TRIM_BITS))}
    controls, logic = logic_lines(vdd, band, ties)
    pumps = " ".join(f"icp{bit}" for bit in range(3, -1, -1))
    trims = " ".join(f"trim{bit}" for bit in range(block_benches.TRIM_BITS - 1, -1, -1))
    codes = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    return f"""* settling run at {settings['corner']}: oscillator and divider behavioural, the rest on transistors
{supplies_and_reference(settings, root, vdd, first_s, stop_s)}

* regulator with its pump reference, loaded by the oscillator, buffer and divider's current
xldo en iref vreg vddh 0 ldo
rload vreg 0 {tank['vreg_v'] / tank['load_a']:.2f}
* DTC, detector and pump on transistors, with the top's wires
xdtc div {codes} delayed vdd 0 dtc
xpfdcp refin delayed iref {pumps} hold hsel1 hsel0 {trims} ref up dn rst sign reset_event vctrl vdd 0 pfdcp
{logic_loads(["reset_event"])}
cwirediv div 0 5f
cwiredelayed delayed 0 5f
cwireref ref 0 10f
cwirevctrl vctrl 0 20f
* the oscillator's tuning input at 1 MHz
cvcoload vctrl 0 {load_f:.4g}

* oscillator and divider, fitted to the transistor tank in band {band} and to the chain's runs
{divided_oscillator(vdd, fit, divider, count)}

{logic}
{initial_conditions(start)}
* XSPICE cuts trtol to 1 where code models run; SPICE's own 7 moved the DTC's edges by 14 ps
.option method=trap klu
.control
set filetype=binary
tran {SETTLING_STEP_PS}p {stop_s:.6e}
write settling.raw v(xpfdcp.refp) v(xpfdcp.divp) v(vctrl) v(xpfdcp.vcp) v(xpfdcp.xlf.z) v(ref)
.endc
.end
"""


def settling_start(settings, vctrl, tank, dtc):
    vdd = float(settings["vdd"])
    return (dtc | {REFERENCE_INPUT: vdd} | dict.fromkeys(PRESET_NODES, vctrl) | dict.fromkeys(IDLE_LOW, 0.0) | dict.fromkeys(IDLE_HIGH, vdd)
            | {node: volts for node, volts in tank["nodes"].items() if node.startswith("xldo.")} | {"vreg": tank["vreg_v"]})


def first_edges(vectors, vdd, after=0.0, top=""):
    t = vectors["time"]
    reference = measure.crossings(t, vectors[f"v({top}xpfdcp.refp)"], vdd / 2, "fall")
    divided = measure.crossings(t, vectors[f"v({top}xpfdcp.divp)"], vdd / 2, "fall")
    return reference[reference > after], divided[divided > after]


def settling_run(settings, root, folder, band, tank, fit, divider, load_f, vctrl, dtc):
    """The probe that places the reference, then the settling run from SETTLING_ERROR_PS."""
    vdd = float(settings["vdd"])
    start = settling_start(settings, vctrl, tank, dtc)
    # the count puts the divider's first falling edge near FIRST_EDGE_NS
    hz = float(np.interp(vctrl, *fit))
    count = max(0, FIRST_MODULUS - round(FIRST_EDGE_NS * 1e-9 * hz))
    # the probe's first reference edge near the run's, so that the reference buffer's coupling has settled alike
    probe_first = FIRST_EDGE_NS * 1e-9 + 0.3e-9
    probe_stop = probe_first + 2e-9
    ngspice(folder, "settling_probe", settling_deck(settings, root, band, tank, fit, divider, probe_first, probe_stop, load_f, start, count),
            minutes=10, part="settling")
    reference, divided = first_edges(read_raw(folder / "settling.raw"), vdd)
    if reference.size == 0 or divided.size == 0:
        raise LoopError("the settling probe gave no detector edge")
    path = reference[0] - (probe_first + EDGE_PS * 0.5e-12)
    SETTLING_PATH["path_s"] = path
    first = divided[0] - SETTLING_ERROR_PS * 1e-12 - path - EDGE_PS * 0.5e-12
    if first - PERIOD / 2 < RESET_S + 0.3e-9:
        raise LoopError(f"the divider's first edge at {divided[0] * 1e9:.2f} ns leaves no room for the reference's start")
    stop = first + (SETTLING_CYCLES + 0.5) * PERIOD
    ngspice(folder, "settling", settling_deck(settings, root, band, tank, fit, divider, first, stop, load_f, start, count),
            minutes=30, part="settling")
    vectors = read_raw(folder / "settling.raw")
    reference, divided = first_edges(vectors, vdd, first - 1e-9)
    paired, error = measure.phase_errors(reference, divided, PERIOD)
    if paired.size < SETTLING_CYCLES - 2 or abs(paired[0] - reference[0]) > 1e-12:
        raise LoopError(f"the settling run paired {paired.size} of {reference.size} reference edges")
    # beyond the table the oscillator's control would run into the next modulus's segment
    if not fit[0][0] < np.min(vectors["v(vctrl)"]) <= np.max(vectors["v(vctrl)"]) < fit[0][-1]:
        raise LoopError("vctrl left the oscillator's table in the settling run")
    # a lost or extra oscillator edge moves the error by a whole tank period from one cycle to the next
    slips = np.count_nonzero(np.abs(np.diff(error)) > 0.5 / channel_hz())
    if slips:
        raise LoopError(f"the behavioural divider slipped {slips} times in the settling run")
    # the raw file stays for a run that fails its checks
    (folder / "settling.raw").unlink()
    t = vectors["time"]
    begin = reference[0] - PERIOD / 2
    state = [float(np.interp(begin, t, vectors[name])) for name in ("v(xpfdcp.xlf.z)", "v(xpfdcp.vcp)", "v(vctrl)")]
    return {"paired": paired, "error": error, "path_s": path, "first_s": first, "state": state,
            "t": t, "vctrl": vectors["v(vctrl)"]}


# the model on the same step

def model_blocks(settings, folder, band, fit, divider, load_f, wire_f=20e-15):
    """Blocks at the corner for the model: filter, pump, charge curve and DTC measured here; the oscillator from the
    fit of the band in use (every band row takes it, and only that band runs); the divider from the chain runs."""
    values = {"corner": settings["corner"], "reference_hz": REFERENCE_HZ, "divider_latency": 1,
              "modulus_window_s": divider["window_s"], "regulator_start_s": 0.0}
    values |= block_benches.measure_filter(settings, folder)
    # the oscillator's tuning input and the top's wire load vctrl beside the third pole's capacitor
    values["c3_f"] += load_f + wire_f
    values |= block_benches.measure_pump(settings, folder)
    centre = block_benches.PUMP_VCTRL.index(0.575)
    values |= charge_curve(settings, folder, values["hold_mid_v"], values["leakage_a"][centre])
    values |= block_benches.measure_event_window(settings, folder)
    dtc, _ = block_benches.measure_dtc(settings, folder)
    values |= dtc
    vctrl, hz = fit
    grid = np.linspace(vctrl[0], vctrl[-1], 9)
    values |= {"vco_vctrl": grid, "vco_hz": np.tile(np.interp(grid, vctrl, hz), (BANDS, 1))}
    return Blocks(**values)


def charge_curve(settings, folder, hold_v, leakage):
    """The detector-and-pump charge curve on a coarser grid than the model bench's, fine only within 5 ps of zero."""
    phases = [0.0] * block_benches.SETTLING_CYCLES + [value * 1e-12 for value in CURVE_PS]
    ngspice(folder, "charge", block_benches.charge_deck(settings, phases, hold_v, block_benches.CHARGE_STEP_S,
                                                        block_benches.CHARGE_TRTOL), minutes=15)
    vectors = read_raw(folder / "charge.raw")
    (folder / "charge.raw").unlink()
    charges, _, width, skew = block_benches.charge_curve(vectors, phases, float(settings["vdd"]), leakage)
    sweep = slice(block_benches.SETTLING_CYCLES, None)
    order = np.argsort(skew[sweep])
    return {"charge_phase_s": skew[sweep][order], "charge_c": charges[sweep][order], "on_time_s": width}


def accumulator(count, gain):
    """p and code of the accumulator's first count updates after reset, as rtl/accum.sv sets them."""
    residue, outputs = 0, []
    for _ in range(count):
        total = residue + FRACTION
        code = (residue * gain) >> WORD_BITS
        residue = total & (2 ** WORD_BITS - 1)
        outputs.append((INTEGER + (total >> WORD_BITS) - BASE_MODULUS, code))
    return outputs


def model_errors(blocks, band, state, first_error, count, gain):
    """The model's phase errors from the settling run's start: its filter state and first error at the detector."""
    synthesiser = Synthesiser(blocks, seed=1)
    synthesiser.state = np.array(state, dtype=float)
    synthesiser.enabled_at, synthesiser.running = 0.0, True
    # the first raw divider edge, so that after the DTC at code 0 it meets the reference's edge at first_error
    raw = synthesiser.period / 2 + first_error - blocks.dtc_delay(0)
    synthesiser.modulus = FIRST_MODULUS
    synthesiser.cycles = synthesiser.modulus - blocks.frequency(band, state[2]) * raw
    if not 0 <= synthesiser.cycles < synthesiser.modulus:
        raise LoopError("the model's divider cannot start at the settling run's first error")
    errors = []
    for p, code in accumulator(count, gain):
        seen = synthesiser.cycle(Drive(p=p, code=code, band=band, icp=PUMP_CODE))
        errors.append(seen.phase_error_s)
    errors = np.array(errors)
    if not np.all(np.isfinite(errors)):
        raise LoopError(f"the model missed a detector pair in {np.count_nonzero(~np.isfinite(errors))} cycles")
    return errors


# the ten-cycle run on transistors

def cycles_deck(settings, root, band, start, first_s, stop_s, guess=None):
    """The ten-cycle deck; with no guess, the probe, which writes every vector for the run's operating point, and with
    one, the run, whose operating point starts from guess's node voltages."""
    vdd = float(settings["vdd"])
    controls, logic = logic_lines(vdd, band, set(STATIC))
    saved = ["v(xtop.xpfdcp.refp)", "v(xtop.xpfdcp.divp)", "v(xtop.vctrl)", "v(xtop.xpfdcp.vcp)", "v(xtop.xpfdcp.xlf.z)",
             "v(xtop.tankp)", "v(xtop.tankn)", "v(xtop.div)", "v(p1)", "v(p0)", "v(sign)", "v(ref)", "v(reset_event)",
             "v(xtop.xpfdcp.xev.clrb)", "i(vvddh)", "i(vvdd)"]
    written = "all" if guess is None else " ".join(saved)
    kept = "" if guess is None else f"save {' '.join(saved)}\n"
    nodeset = "" if guess is None else "* the probe's operating point, which the run shares\n" + nodesets(guess)
    return f"""* ten-cycle run at {settings['corner']}: the whole transistor deck, started in lock
{supplies_and_reference(settings, root, vdd, first_s, stop_s)}

xtop refin outp outn ref pre prescaler2 prescaler1 prescaler0 sign reset_event {' '.join(controls)} vddh vdd 0 polfrac
cloadp outp 0 250f
cloadn outn 0 250f
{logic_loads(["prescaler2", "prescaler1", "prescaler0", "reset_event"])}

{logic}
* divider state from its own run, oscillator and regulator from the settled tank, preset vctrl, idle detector
{initial_conditions(start)}
{nodeset}
.option method=trap klu
.control
set filetype=binary
{kept}tran {STEP_PS}p {stop_s:.6e} 0 {STEP_PS}p
write cycles.raw {written}
.endc
.end
"""


def operating_point(vectors, start):
    """Node voltages at a run's first point, less the preset nodes, device-internal nodes and those in NODESET_SKIPPED."""
    if "time" not in vectors or vectors["time"].size == 0 or vectors["time"][0] != 0:
        raise LoopError("the probe's vectors do not start at its operating point")
    preset = {node.lower() for node in start}
    nodes = {name[2:-1]: float(values[0]) for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name and name[2:-1] not in preset | NODESET_SKIPPED}
    if not nodes:
        raise LoopError("the probe wrote no node voltages")
    return nodes


def nodesets(nodes):
    return ".nodeset " + "\n+ ".join(f"v({node})={volts:.9g}" for node, volts in sorted(nodes.items()))


def cycles_start(settings, vctrl, tank, divider, dtc):
    vdd = float(settings["vdd"])
    # the tank at full swing: started from its bias alone it took 1 ns to grow, while the chain's first stage
    # ran free at about 10 GHz and the first divider edge came 2 ns early
    oscillator = prefixed(tank["nodes"] | tank["start"], "xtop.")
    oscillator[f"xtop.{KICK_NODE}"] += KICK_V
    return (divider["state"] | prefixed(dtc | {REFERENCE_INPUT: vdd}, "xtop.") | oscillator | prefixed(dict.fromkeys(PRESET_NODES, vctrl), "xtop.")
            | prefixed(dict.fromkeys(IDLE_LOW, 0.0), "xtop.") | prefixed(dict.fromkeys(IDLE_HIGH, vdd), "xtop."))


def cycles_run(settings, root, folder, band, tank, divider, vctrl, path_s, dtc):
    vdd = float(settings["vdd"])
    start = cycles_start(settings, vctrl, tank, divider, dtc)
    probe_stop = (FIRST_EDGE_NS + 2) * 1e-9
    ngspice(folder, "cycles_probe", cycles_deck(settings, root, band, start, None, probe_stop), minutes=15, part="cycles")
    probe = read_raw(folder / "cycles.raw")
    _, divided = first_edges(probe, vdd, CHAIN_RUNNING_NS * 1e-9, "xtop.")
    guess = operating_point(probe, start)
    del probe
    if divided.size == 0:
        raise LoopError("the transistor probe gave no divider edge at the detector")
    first = divided[0] - CYCLES_ERROR_PS * 1e-12 - path_s - EDGE_PS * 0.5e-12
    if first - PERIOD / 2 < RESET_S + 0.3e-9:
        raise LoopError(f"the divider's first edge at {divided[0] * 1e9:.2f} ns leaves no room for the reference's start")
    stop = first + CYCLES * PERIOD + 0.5e-9
    ngspice(folder, "cycles", cycles_deck(settings, root, band, start, first, stop, guess), minutes=40, part="cycles")
    return read_raw(folder / "cycles.raw"), first


def analyse_cycles(vectors, first, vdd, vddh, blocks, vctrl):
    t = vectors["time"]
    reference, divided = first_edges(vectors, vdd, first - 1e-9, "xtop.")
    paired, error = measure.phase_errors(reference, divided, PERIOD)
    if paired.size < CYCLES or abs(paired[0] - reference[0]) > 1e-12:
        raise LoopError(f"the ten-cycle run paired {paired.size} reference edges, {CYCLES} needed from the first")
    paired, error = paired[:CYCLES], error[:CYCLES]
    # counts: tank edges between divider edges, against 28 + p held at the period's first edge
    edges = measure.crossings(t, vectors["v(xtop.div)"], vdd / 2, "fall")
    edges = edges[edges > paired[0] - PERIOD / 2]
    if edges.size < CYCLES + 1:
        raise LoopError(f"{edges.size} divider edges in the ten-cycle run, {CYCLES + 1} needed")
    edges = edges[:CYCLES + 1]
    ticks = measure.crossings(t, vectors["v(xtop.tankp)"] - vectors["v(xtop.tankn)"], 0.0, "rise")
    counts = measure.edge_counts(edges, ticks)
    p = [2 * (np.interp(edge, t, vectors["v(p1)"]) > vdd / 2) + (np.interp(edge, t, vectors["v(p0)"]) > vdd / 2) for edge in edges[:-1]]
    moduli = BASE_MODULUS + np.array(p, dtype=int)
    # net charge from the filter's capacitors, each cycle from one midpoint between pairs to the next
    charge = (blocks.c1_f * vectors["v(xtop.xpfdcp.xlf.z)"] + blocks.c2_f * vectors["v(xtop.xpfdcp.vcp)"]
              + blocks.c3_f * vectors["v(xtop.vctrl)"])
    # the varactor couples the tank onto the filter, so the charge is averaged over whole tank periods
    width = CHARGE_TANK_PERIODS * float(np.median(np.diff(ticks)))
    bounds = np.append(paired - PERIOD / 2, paired[-1] + PERIOD / 2)
    bounds[-1] = min(bounds[-1], t[-1] - width / 2)
    charges = measure.cycle_charges(t, charge, bounds, width)
    zero = blocks.lock_phase(vctrl)
    wrong_sign, judged = measure.sign_errors(charges, error, zero, GUARD_S)
    # the sign flip-flop after each pair's delayed reset
    levels = np.interp(paired + 2.5e-9, t, vectors["v(sign)"])
    wrong_bbpd, bbpd_judged = measure.bbpd_errors(levels, error, vdd / 2, GUARD_S)
    # every cycle of the run is in lock, so the logic must see the reset event at each rising edge of ref
    rises = measure.crossings(t, vectors["v(ref)"], vdd / 2, "rise")
    event_misses = measure.event_misses(paired, rises, t, vectors["v(reset_event)"], vdd / 2, PERIOD)
    # the latch's clear after each rising edge of ref, which the logic's hold must come before
    clears = measure.crossings(t, vectors["v(xtop.xpfdcp.xev.clrb)"], vdd / 2, "fall")
    clear_delay = float(np.min(measure.following_delays(rises, clears, PERIOD)))
    window = (paired[0], t[-1])
    # the logic runs in Icarus, so its power is the routed design's at typical from make flow
    logic_power = flow.committed_power_mw()
    power = (measure.mean_power(t, vectors["i(vvddh)"], vddh, *window) + measure.mean_power(t, vectors["i(vvdd)"], vdd, *window))
    return {
        "phase_cycle1_ps": error[0] * 1e12,
        "phase_cycle10_ps": error[-1] * 1e12,
        "count_errors": measure.count_errors(counts, moduli),
        "sign_errors": wrong_sign,
        "sign_judged": judged,
        "zero_charge_ps": zero * 1e12,
        "bbpd_errors": wrong_bbpd,
        "bbpd_judged": bbpd_judged,
        "reset_event_misses": event_misses,
        "event_clear_ns": clear_delay * 1e9,
        "analog_power_mw": power * 1e3,
        "logic_power_mw": logic_power,
        "power_mw": power * 1e3 + logic_power,
    }, {"counts": counts.tolist(), "moduli": moduli.tolist(), "charges_fc": (charges * 1e15).round(2).tolist(),
        "errors_ps": (error * 1e12).round(2).tolist()}


def plot(path, run, model, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    top.plot(run["paired"] * 1e6, run["error"] * 1e12, ".", markersize=3, label="settling run")
    top.plot(run["paired"] * 1e6, model * 1e12, "-", linewidth=1, label="model")
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=8)
    top.grid(True)
    top.set_title(f"settling run at {corner}, schematic, behavioural oscillator and divider", fontsize=9)
    step = max(1, run["t"].size // 4000)
    bottom.plot(run["t"][::step] * 1e6, run["vctrl"][::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path)


def main():
    settings = environment()
    root = Path.cwd()
    unwired = wiring.unwired_inputs(root / "rtl" / "polfrac_logic.sv", root / "spice" / "polfrac.spice")
    folder = Path(settings["dir"])
    vdd, vddh = float(settings["vdd"]), float(settings["vddh"])
    target = channel_hz()
    source = root / "build" / "rtl" / "loop_logic.vvp"
    if not source.exists():
        raise LoopError("build/rtl/loop_logic.vvp is missing; run make rtl")
    shutil.copy(source, folder / source.name)

    # oscillator: band, settled slow nodes, then a secant search with those nodes preset
    kicked = kick(settings, root, folder)
    band, guess, slope = calibrate_band(settings, root, folder, kicked)
    tank = settle_tank(settings, root, folder, band, guess, kicked)
    preset = tank["nodes"] | {KICK_NODE: tank["nodes"][KICK_NODE] + KICK_V}
    first = float(np.clip(guess + (target - tank["frequency_hz"]) / slope, *VCTRL_WINDOW))
    vctrl, points = secant(lambda volts: tank_frequency(settings, root, folder, band, volts, preset), target, first, first + 0.01)
    start_error = dict(points)[vctrl] - target
    points += [(volts, tank_frequency(settings, root, folder, band, volts, preset)) for volts in (vctrl - FIT_SPAN_V, vctrl + FIT_SPAN_V)]
    fit_vctrl, fit_hz, misfit = oscillator_table(points, vctrl)
    load_f = tuning_load(settings, root, folder, band, vctrl)
    divider = measure_divider(settings, root, folder, tank)

    blocks = model_blocks(settings, folder, band, (fit_vctrl, fit_hz), divider, load_f)
    step = (blocks.dtc_delay(1023) - blocks.dtc_delay(0)) / 1023
    gain = round(1 / target / step)
    if not 0 < gain < 1024:
        raise LoopError(f"a DTC step of {step * 1e12:.3f} ps needs a gain of {gain}, outside ten bits")
    (folder / "loop_logic.hex").write_text(logic_words(gain))
    # every child so far, the block decks that polfrac.blocks runs among them
    cpu_blocks = children_cpu()

    dtc = dtc_state(settings, root, folder, divider)
    figures = {"start_error_mhz": start_error / 1e6, "unwired_logic_inputs": len(unwired)}
    failures = []
    path_s = None
    try:
        settling = settling_run(settings, root, folder, band, tank, (fit_vctrl, fit_hz), divider, load_f, vctrl, dtc)
        path_s = settling["path_s"]
        model = model_errors(blocks, band, settling["state"], settling["error"][0], settling["error"].size, gain)
        figures |= {
            "residual_ps": measure.residual(settling["error"]) * 1e12,
            "settling_initial_ps": settling["error"][0] * 1e12,
            "settling_mean_ps": float(np.mean(settling["error"][-20:])) * 1e12,
            "settling_cycles": settling["error"].size,
            "agreement_pct": measure.agreement(model, settling["error"]),
            "model_residual_ps": measure.residual(model) * 1e12,
        }
        plot(folder / "lock.png", settling, model, settings["corner"])
        np.savetxt(folder / "step_response.txt", np.column_stack([settling["paired"], settling["error"], model]),
                   header="reference edge (s), settling run's phase error (s), model's phase error (s)")
        if figures["settling_initial_ps"] < 100:
            failures.append(f"the settling run started only {figures['settling_initial_ps']:.1f} ps from lock, not 100 ps or more")
    except LoopError as problem:
        failures.append(f"settling run: {problem}")
        path_s = SETTLING_PATH.get("path_s")

    if path_s is not None:
        try:
            vectors, first_s = cycles_run(settings, root, folder, band, tank, divider, vctrl, path_s, dtc)
            cycles, detail = analyse_cycles(vectors, first_s, vdd, vddh, blocks, vctrl)
            (folder / "cycles.raw").unlink()
            figures |= cycles
            print(f"cycle detail: {detail}")
            if not 20 <= figures["phase_cycle1_ps"] <= 40:
                failures.append(f"the ten-cycle run started {figures['phase_cycle1_ps']:.1f} ps from lock, not 20 to 40 ps")
        except LoopError as problem:
            failures.append(f"ten-cycle run: {problem}")
    figures |= {
        "band": band, "vctrl_v": vctrl, "settled_tank_mhz": tank["frequency_hz"] / 1e6, "oscillator_misfit_mhz": misfit / 1e6,
        "kvco_mhz_v": float(np.interp(vctrl, fit_vctrl[1:], np.diff(fit_hz) / np.diff(fit_vctrl))) / 1e6,
        "tuning_load_ff": load_f * 1e15, "divider_delay_ps": divider["delay_s"] * 1e12,
        "modulus_window_ns": divider["window_s"] * 1e9, "dtc_gain": gain,
        "icarus_reversals": REVERSALS.get("settling", 0),
        "cpu_s_blocks": cpu_blocks, "cpu_s_settling": CPU.get("settling", 0.0), "cpu_s_cycles": CPU.get("cycles", 0.0),
        "cpu_s": children_cpu() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"logic inputs with no port on the top: {', '.join(unwired) or 'none'}")
    print(f"window leads (ns): {[round(lead * 1e9, 3) for lead in divider['leads']]}, taken {divider['taken']}")
    print("deck cpu (s): " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in DECKS.items()))
    # a run that fails prints no figure for its rows, which then fail as not measured
    for problem in failures:
        print(f"loop: {problem}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoopError as problem:
        sys.exit(f"loop: {problem}")
