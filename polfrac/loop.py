import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from polfrac import measure
from polfrac.raw import read_raw

REFERENCE_HZ = 150e6
INTEGER = 29
FRACTION = 0xB00000
WORD_BITS = 24
PUMP_CODE = 8

# stop time a corner; the typical run is held to lock_tt, the others are bounded for CI's time
STOP_NS = {"tt": 400, "ss_hot": 200, "ff_cold": 200}
STEP_PS = 4.0
START_DELAY_NS = 1.0
PROBE_NS = 16
# the divider's edge this much after the reference's at the start of the run
START_ERROR_PS = 150
LOGIC_SUPPLY_MW = 2.4

# band 0 is the highest; the channel sits near the middle of band 7 at tt
BAND_GUESS = 7
TUNING_POINTS = (0.45, 0.70)
VCTRL_WINDOW = (0.30, 0.85)
BAND_STEP_HZ = 45e6

DIVIDER_A = 6.4e-3
# the regulator's slow nodes: reference filter, integrator, pass gate and output
REGULATOR_NODES = {"xldo.vr", "xldo.o1", "xldo.x", "xldo.xz", "xldo.g", "vreg"}
PRESET_NODES = ["xtop.vctrl", "xtop.xpfdcp.vcp", "xtop.xpfdcp.xlf.z"]
# the detector's latches idle, or the operating point may leave Up on until the first reset
IDLE_LOW = ["xtop.up", "xtop.dn"]
IDLE_HIGH = ["xtop.xpfdcp.xpfd.upb", "xtop.xpfdcp.xpfd.dnb"]
# a varactor gate held off its bias at the operating point, so the tank starts at once
KICK_NODE, KICK_V = "xvco.gatep_high", 0.25
SAVED = ["v(xtop.xpfdcp.refp)", "v(xtop.xpfdcp.divp)", "v(xtop.vctrl)", "i(vvddh)", "i(vvdd)"]

DYNAMIC = ["p1", "p0", *(f"code{bit}" for bit in range(9, -1, -1))]
STATIC = [*(f"band{bit}" for bit in range(3, -1, -1)), *(f"icp{bit}" for bit in range(3, -1, -1)), "hold", "hsel1", "hsel0", "en", "pre_en"]


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("corner", "dir", "header", "netlist", "vdd", "vddh")}
    except KeyError as missing:
        raise SystemExit(f"loop: {missing} is not set; run this bench through signoff") from None


def channel_hz():
    return REFERENCE_HZ * (INTEGER + FRACTION / 2 ** WORD_BITS)


def ngspice(folder, name, text, minutes):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted", done.stdout):
        raise SystemExit(f"loop: ngspice failed on {name}; see {folder / (name + '.log')}")
    return done.stdout


def measured(output, name):
    """The value that ngspice printed for a measure, or None where it failed or is absent."""
    found = re.search(rf"(?m)^\s*{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", output, re.I)
    return float(found[1]) if found else None


def includes(settings, root):
    return "\n".join([f".include {settings['header']}", f".include {settings['netlist']}",
                      *(f".include {root / 'spice' / group}.spice" for group in ("divider", "pfdcp", "polfrac"))])


def initial_conditions(nodes):
    return ".ic " + "\n+ ".join(f"v({node})={volts:.6g}" for node, volts in sorted(nodes.items()))


def kick(settings, root, folder, prefix):
    """The varactor gate's bias with the start offset; the bias is read from an operating point of the oscillator."""
    text = f"""* oscillator bias
{includes(settings, root)}
vvreg vreg 0 2.5
vtune vctrl 0 0.5
xvco vctrl 0 0 0 0 tankp tankn vreg 0 vco
.control
op
print v(xvco.biashigh)
.endc
.end
"""
    bias = measured(ngspice(folder, "kick", text, minutes=5), r"v\(xvco\.biashigh\)")
    if bias is None:
        raise SystemExit("loop: no varactor bias at the operating point")
    return {f"{prefix}{KICK_NODE}": bias + KICK_V}


def divider_state(settings, root, folder):
    """Node voltages of the divider chain after a short run from its supplies, which have no operating point of their own."""
    vdd = settings["vdd"]
    text = f"""* divider chain from power-up
{includes(settings, root)}
vvreg vreg 0 pwl(0 0 1n 2.5)
vvdd vdd 0 pwl(0 0 1n {vdd})
vinp sp 0 sin(2.5 0.3 {channel_hz():.6g} 0 0 0)
vinn sn 0 sin(2.5 0.3 {channel_hz():.6g} 0 0 180)
rsp sp inp 50
rsn sn inn 50
vp0 p0 0 pwl(0 0 1n {vdd})
xdivider inp inn 0 p0 0 div pre vreg vdd 0 divider
cdiv div 0 15f
.option method=trap
.control
set filetype=binary
tran {STEP_PS}p 10n 0 {STEP_PS}p
write divider.raw
.endc
.end
"""
    ngspice(folder, "divider", text, minutes=10)
    state = read_raw(folder / "divider.raw")
    return {f"xtop.{name[2:-1]}": float(values[-1]) for name, values in state.items()
            if name.startswith("v(xdivider.") and "#" not in name}


def regulator_state(settings, root, folder, vctrl):
    """Node voltages of the regulator at full load, since a load that differs at the operating point leaves it far from regulation."""
    text = f"""* regulator at full load
{includes(settings, root)}
vvddh vddh 0 {settings['vddh']}
ven en 0 {settings['vdd']}
xldo en iref vreg vddh 0 ldo
viref iref 0 0.5
vtune vctrl 0 {vctrl}
xvco vctrl 0 0 0 0 tankp tankn vreg 0 vco
xoutbuf tankp tankn outp outn vreg 0 outbuf
* the divider chain's current from vreg in its bench
rdivider vreg 0 {2.5 / DIVIDER_A:.1f}
.control
set filetype=binary
op
write regulator.raw
.endc
.end
"""
    ngspice(folder, "regulator", text, minutes=5)
    state = read_raw(folder / "regulator.raw")
    return {f"xtop.{name[2:-1]}": float(values[0]) for name, values in state.items() if name[2:-1] in REGULATOR_NODES}


def tank_frequency(settings, root, folder, band, vctrl, start):
    """Oscillator frequency at one band and a held vctrl, loaded as in the loop."""
    bits = " ".join(f"b{bit}" for bit in range(3, -1, -1))
    levels = "\n".join(f"vb{bit} b{bit} 0 {float(settings['vdd']) * (band >> bit & 1)}" for bit in range(3, -1, -1))
    name = f"tank_b{band}_{vctrl:.3f}"
    text = f"""* oscillator at band {band}, vctrl {vctrl}
{includes(settings, root)}
vvddh vddh 0 {settings['vddh']}
vvdd vdd 0 {settings['vdd']}
ven en 0 {settings['vdd']}
xldo en iref vreg vddh 0 ldo
viref iref 0 0.5
vtune vctrl 0 {vctrl}
{levels}
xvco vctrl {bits} tankp tankn vreg 0 vco
xoutbuf tankp tankn outp outn vreg 0 outbuf
cloadp outp 0 250f
cloadn outn 0 250f
* divider input and current, as its bench measured them, and the same wire as in the top
rdivider vreg 0 {2.5 / DIVIDER_A:.1f}
cdividerp tankp 0 3f
cdividern tankn 0 3f
cwiretankp tankp 0 40f
cwiretankn tankn 0 40f
{initial_conditions(start)}
.option method=trap
.tran {STEP_PS}p 12n 0 {STEP_PS}p
.meas tran first when v(tankp)=v(tankn) rise=20
.meas tran last when v(tankp)=v(tankn) rise=40
.end
"""
    output = ngspice(folder, name, text, minutes=10)
    first, last = measured(output, "first"), measured(output, "last")
    if first is None or last is None:
        raise SystemExit(f"loop: the oscillator did not run at band {band}, vctrl {vctrl}")
    return 20 / (last - first)


def calibrate_band(settings, root, folder):
    """The band and vctrl that put the channel inside the tuning window, from two held points a band."""
    target = channel_hz()
    start = kick(settings, root, folder, "")
    band = BAND_GUESS
    for _ in range(4):
        low, high = (tank_frequency(settings, root, folder, band, volts, start) for volts in TUNING_POINTS)
        slope = (high - low) / (TUNING_POINTS[1] - TUNING_POINTS[0])
        if slope <= 0:
            raise SystemExit(f"loop: the oscillator's frequency falls with vctrl at band {band}")
        vctrl = TUNING_POINTS[0] + (target - low) / slope
        if VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
            return band, vctrl, slope
        # jump by the bands that the error spans; band 0 is the highest
        centre = low + slope * (sum(VCTRL_WINDOW) / 2 - TUNING_POINTS[0])
        jump = round((target - centre) / BAND_STEP_HZ) or (1 if target > centre else -1)
        band = min(15, max(0, band - jump))
    raise SystemExit(f"loop: no band puts {target / 1e9:.4f} GHz inside vctrl {VCTRL_WINDOW}")


def dtc_delay(settings, root, folder, code):
    """Delay from the falling edge of the DTC's input to the falling edge of its output, at one code."""
    period_ns = 1e9 / REFERENCE_HZ
    levels = "\n".join(f"vc{bit} c{bit} 0 {float(settings['vdd']) * (code >> bit & 1)}" for bit in range(9, -1, -1))
    bits = " ".join(f"c{bit}" for bit in range(9, -1, -1))
    text = f"""* dtc at code {code}
{includes(settings, root)}
vvdd vdd 0 {settings['vdd']}
vsource source 0 pulse({settings['vdd']} 0 1n 50p 50p {period_ns / 2 - 0.05:.4f}n {period_ns:.4f}n)
rsource source in 50
{levels}
xdtc in {bits} out vdd 0 dtc
xpulse out pulsed vdd 0 pulse
.option method=trap
.tran 0.5p 12n 0 0.5p
.meas tran delay trig v(in) val={float(settings['vdd']) / 2} fall=2 targ v(out) val={float(settings['vdd']) / 2} fall=2
.end
"""
    delay = measured(ngspice(folder, f"dtc_{code}", text, minutes=10), "delay")
    if delay is None:
        raise SystemExit(f"loop: no DTC delay at code {code}")
    return delay


def calibrate(settings, root, folder):
    band, vctrl, slope = calibrate_band(settings, root, folder)
    step = (dtc_delay(settings, root, folder, 1023) - dtc_delay(settings, root, folder, 0)) / 1023
    gain = round(1 / channel_hz() / step)
    if not 0 < gain < 1024:
        raise SystemExit(f"loop: a DTC step of {step * 1e12:.3f} ps needs a gain of {gain}, outside ten bits")
    return band, vctrl, slope, gain


def logic_words(gain):
    """Words that the logic wrapper reads at start: integer, fraction, DTC gain."""
    return "\n".join(f"{word:06x}" for word in (INTEGER, FRACTION, gain)) + "\n"


def register_bits(band):
    """Static register bits of the run: band, pump code, hold off, regulator on, count clock off."""
    bits = {f"band{bit}": band >> bit & 1 for bit in range(4)} | {f"icp{bit}": PUMP_CODE >> bit & 1 for bit in range(4)}
    return bits | {"hold": 0, "hsel1": 0, "hsel0": 0, "en": 1, "pre_en": 0}


def loop_deck(settings, root, stop_ns, start, delay_ns, band):
    """The closed loop from preset codes and voltages: the top, its supplies, reference, loads and the logic."""
    period_ns = 1e9 / REFERENCE_HZ
    kit_cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    controls = " ".join(DYNAMIC + STATIC)
    digital = " ".join(f"d_{name}" for name in DYNAMIC)
    driven = " ".join(f"a_{name}" for name in DYNAMIC)
    buffers = "\n".join(f"xdrive_{name} {name} a_{name} vdd 0 sg13g2_buf_1" for name in DYNAMIC)
    ties = "\n".join(f"xtie_{name} {name} vdd 0 sg13g2_tie{'hi' if value else 'lo'}" for name, value in register_bits(band).items())
    vdd = float(settings["vdd"])
    release_ns = delay_ns + period_ns * 3 / 4
    return f"""* polfrac closed loop at {settings['corner']}
{includes(settings, root)}
.include {kit_cells}

* supplies and reference
vvddh vddh 0 {settings['vddh']}
vvdd vdd 0 {vdd}
vreference source 0 pulse(0 {vdd} {delay_ns:.4f}n 50p 50p {period_ns / 2 - 0.05:.4f}n {period_ns:.4f}n)
rreference source refin 50

xtop refin outp outn ref pre sign {controls} vddh vdd 0 polfrac
cloadp outp 0 250f
cloadn outn 0 250f

* logic in Icarus, with kit buffers as its output drivers; XSPICE's default output delay is 1 ns
* which moved p to within 0.6 ns of the divider's edge, too late for cell 1 to read it
* reset spans the logic's first clock edge, since a reset with no clock edge leaves the registers unknown
vreset reset 0 pwl(0 0 {release_ns:.4f}n 0 {release_ns + 0.05:.4f}n {vdd})
asample [ref reset] [d_ref d_reset] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_ref d_reset] [{digital}] logic
.model logic d_cosim simulation="ivlng" sim_args=["./loop_logic.vvp"] delay=10p
adrive [{digital}] [{driven}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p
{buffers}

* register bits that stay put during the run
{ties}

* divider state from its own start, regulator at full load, preset vctrl, idle detector, tank start offset
{initial_conditions(start)}
.option method=trap klu
.control
set filetype=binary
tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p
write loop.raw {' '.join(SAVED)}
.endc
.end
"""


def reference_delay(settings, root, folder, start, band):
    """The reference's delay that puts its first detector edges the start error ahead of the divider's, from a short run."""
    ngspice(folder, "probe", loop_deck(settings, root, PROBE_NS, start, START_DELAY_NS, band), minutes=15)
    vectors = read_raw(folder / "loop.raw")
    level = float(settings["vdd"]) / 2
    reference = measure.crossings(vectors["time"], vectors["v(xtop.xpfdcp.refp)"], level, "fall")
    divided = measure.crossings(vectors["time"], vectors["v(xtop.xpfdcp.divp)"], level, "fall")
    if reference.size == 0 or divided.size == 0:
        raise SystemExit("loop: the short run gave no detector edges")
    return aligned_delay(START_DELAY_NS, reference[-1], divided[-1])


def aligned_delay(delay_ns, reference, divided):
    """The reference delay that moves its edge at reference (s) to START_ERROR_PS before the divider's edge at divided (s)."""
    period_ns = 1e9 / REFERENCE_HZ
    shift_ns = (divided - START_ERROR_PS * 1e-12 - reference) * 1e9
    return delay_ns + shift_ns % period_ns


def analyse(vectors, vdd, vddh):
    t = vectors["time"]
    level = vdd / 2
    reference = measure.crossings(t, vectors["v(xtop.xpfdcp.refp)"], level, "fall")
    divided = measure.crossings(t, vectors["v(xtop.xpfdcp.divp)"], level, "fall")
    period = 1 / REFERENCE_HZ
    paired, error = measure.phase_errors(reference, divided, period)
    window = (t[-1] - 20 * period, t[-1])
    power = measure.mean_power(t, vectors["i(vvddh)"], vddh, *window) + measure.mean_power(t, vectors["i(vvdd)"], vdd, *window)
    return {
        "residual_ps": measure.residual(error) * 1e12,
        "initial_error_ps": float(np.max(np.abs(error[:3]))) * 1e12,
        "mean_error_ps": float(np.mean(error[-20:])) * 1e12,
        "cycles": int(paired.size),
        "analog_power_mw": power * 1e3,
        "power_mw": power * 1e3 + LOGIC_SUPPLY_MW,
    }, (paired, error, t, vectors["v(xtop.vctrl)"])


def plot(path, trace):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paired, error, t, vctrl = trace
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    top.plot(paired * 1e6, error * 1e12, ".", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.grid(True)
    step = max(1, t.size // 4000)
    bottom.plot(t[::step] * 1e6, vctrl[::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path)


def main():
    settings = environment()
    root = Path.cwd()
    folder = Path(settings["dir"])
    stop_ns = float(os.environ.get("POLFRAC_LOOP_STOP_NS", STOP_NS.get(settings["corner"], 300)))
    vdd, vddh = float(settings["vdd"]), float(settings["vddh"])

    logic = root / "build" / "rtl" / "loop_logic.vvp"
    if not logic.exists():
        raise SystemExit("loop: build/rtl/loop_logic.vvp is missing; run make rtl")
    shutil.copy(logic, folder / "loop_logic.vvp")

    band, vctrl, slope, gain = calibrate(settings, root, folder)
    (folder / "loop_logic.hex").write_text(logic_words(gain))
    start = (divider_state(settings, root, folder) | regulator_state(settings, root, folder, vctrl)
             | kick(settings, root, folder, "xtop.") | dict.fromkeys(PRESET_NODES, vctrl)
             | dict.fromkeys(IDLE_LOW, 0.0) | dict.fromkeys(IDLE_HIGH, vdd))

    delay_ns = reference_delay(settings, root, folder, start, band)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice(folder, "loop", loop_deck(settings, root, stop_ns, start, delay_ns, band), minutes=55)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    if os.environ.get("POLFRAC_LOOP_SLICE"):
        print(f"cpu_s = {cpu:.4g}")
        print(f"cpu_s_per_cycle = {cpu / (stop_ns * 1e-9 * REFERENCE_HZ):.4g}")
        return 0

    figures, trace = analyse(read_raw(folder / "loop.raw"), vdd, vddh)
    figures |= {"band": band, "vctrl_preset_v": vctrl, "kvco_mhz_v": slope / 1e6, "dtc_gain": gain, "stop_ns": stop_ns, "cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot(folder / "lock.png", trace)
    (folder / "loop.raw").unlink()
    if figures["initial_error_ps"] < 100:
        raise SystemExit(f"loop: the run started only {figures['initial_error_ps']:.1f} ps from lock, not 100 ps or more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
