import os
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

# stop time a corner; the typical run is held to lock_tt, the others are bounded for CI's time
STOP_NS = {"tt": 3000, "ss_hot": 1200, "ff_cold": 1200}
STEP_PS = 4.0
START_DELAY_NS = 1.0
# tank nodes at the operating point, off balance so that the oscillator starts at once
KICK = (2.55, 2.45)
LOGIC_SUPPLY_MW = 2.4

CONTROLS = ["p1", "p0", *(f"code{bit}" for bit in range(9, -1, -1)), *(f"band{bit}" for bit in range(3, -1, -1)),
            *(f"icp{bit}" for bit in range(3, -1, -1)), "hold", "hsel1", "hsel0", "en", "pre_en"]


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
    if done.returncode != 0 or "simulation(s) aborted" in done.stdout or "Error" in done.stdout:
        raise SystemExit(f"loop: ngspice failed on {name}; see {folder / (name + '.log')}")
    return done.stdout


def includes(settings, root):
    return "\n".join([f".include {settings['header']}", f".include {settings['netlist']}",
                      *(f".include {root / 'spice' / group}.spice" for group in ("divider", "pfdcp", "polfrac"))])


# band 0 is the highest; the channel sits near the middle of band 7 at tt
BAND_GUESS = 7
TUNING_POINTS = (0.45, 0.70)
VCTRL_WINDOW = (0.30, 0.85)


def block_includes(settings, root):
    return "\n".join([f".include {settings['header']}", f".include {settings['netlist']}", f".include {root / 'spice' / 'divider.spice'}"])


def tank_frequency(settings, root, folder, band, vctrl):
    """Oscillator frequency at one band and a held vctrl, loaded by the divider and the output buffer."""
    bits = " ".join(f"b{bit}" for bit in range(3, -1, -1))
    levels = "\n".join(f"vb{bit} b{bit} 0 {float(settings['vdd']) * (band >> bit & 1)}" for bit in range(3, -1, -1))
    text = f"""* oscillator at band {band}, vctrl {vctrl}
{block_includes(settings, root)}
vvddh vddh 0 {settings['vddh']}
vvdd vdd 0 {settings['vdd']}
ven en 0 {settings['vdd']}
xldo en iref vreg vddh 0 ldo
viref iref 0 0.5
vtune vctrl 0 {vctrl}
{levels}
xvco vctrl {bits} tankp tankn vreg 0 vco
xdivider tankp tankn 0 0 0 div pre vreg vdd 0 divider
xoutbuf tankp tankn outp outn vreg 0 outbuf
cloadp outp 0 250f
cloadn outn 0 250f
cdiv div 0 15f
.ic v(tankp)={KICK[0]} v(tankn)={KICK[1]}
.option method=trap
.tran 4p 12n 0 4p
.meas tran first when v(tankp)=v(tankn) rise=20
.meas tran last when v(tankp)=v(tankn) rise=40
.end
"""
    output = ngspice(folder, f"tank_b{band}_{vctrl:.3f}", text, minutes=10)
    values = dict(line.split("=")[:2] for line in output.splitlines() if line.strip().startswith(("first", "last")) and "=" in line)
    try:
        first, last = (float(values[name].split()[0]) for name in ("first ", "last "))
    except (KeyError, ValueError):
        raise SystemExit(f"loop: the oscillator did not run at band {band}, vctrl {vctrl}") from None
    return 20 / (last - first)


def calibrate_band(settings, root, folder):
    """The band and vctrl that put the channel inside the tuning window, from two held points a band."""
    target = channel_hz()
    band = BAND_GUESS
    for _ in range(4):
        low, high = (tank_frequency(settings, root, folder, band, volts) for volts in TUNING_POINTS)
        slope = (high - low) / (TUNING_POINTS[1] - TUNING_POINTS[0])
        if slope <= 0:
            raise SystemExit(f"loop: the oscillator's frequency falls with vctrl at band {band}")
        vctrl = TUNING_POINTS[0] + (target - low) / slope
        if VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
            return band, vctrl
        band += -1 if vctrl > VCTRL_WINDOW[1] else 1
        if not 0 <= band <= 15:
            break
    raise SystemExit(f"loop: no band puts {target / 1e9:.4f} GHz inside vctrl {VCTRL_WINDOW}")


def dtc_delay(settings, root, folder, code):
    """Delay from the falling edge of the DTC's input to the falling edge of its output, at one code."""
    period_ns = 1e9 / REFERENCE_HZ
    levels = "\n".join(f"vc{bit} c{bit} 0 {float(settings['vdd']) * (code >> bit & 1)}" for bit in range(9, -1, -1))
    bits = " ".join(f"c{bit}" for bit in range(9, -1, -1))
    text = f"""* dtc at code {code}
{block_includes(settings, root)}
vvdd vdd 0 {settings['vdd']}
vsource source 0 pulse({settings['vdd']} 0 1n 50p 50p {period_ns / 2 - 0.05:.4f}n {period_ns:.4f}n)
rsource source in 50
{levels}
xdtc in {bits} out vdd 0 dtc
xpulse out pulsed vdd 0 pulse
.option method=trap
.tran 0.5p 9n 0 0.5p
.meas tran delay trig v(in) val={float(settings['vdd']) / 2} fall=2 targ v(out) val={float(settings['vdd']) / 2} fall=2
.end
"""
    output = ngspice(folder, f"dtc_{code}", text, minutes=10)
    for line in output.splitlines():
        if line.strip().startswith("delay") and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise SystemExit(f"loop: no DTC delay at code {code}")


def calibrate(settings, root, folder):
    band, vctrl = calibrate_band(settings, root, folder)
    step = (dtc_delay(settings, root, folder, 1023) - dtc_delay(settings, root, folder, 0)) / 1023
    gain = round(1 / channel_hz() / step)
    if not 0 < gain < 1024:
        raise SystemExit(f"loop: a DTC step of {step * 1e12:.3f} ps needs a gain of {gain}, outside ten bits")
    return band, vctrl, gain


def logic_words(gain, band, icp):
    """Words that the logic wrapper reads at start: integer, fraction, DTC gain, band, pump code."""
    return "\n".join(f"{word:06x}" for word in (INTEGER, FRACTION, gain, band, icp)) + "\n"


def loop_deck(settings, root, stop_ns, reference_delay_ns, vctrl):
    period_ns = 1e9 / REFERENCE_HZ
    kit_cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    controls = " ".join(CONTROLS)
    digital = " ".join(f"d_{name}" for name in CONTROLS)
    driven = " ".join(f"a_{name}" for name in CONTROLS)
    buffers = "\n".join(f"xdrive_{name} {name} a_{name} vdd 0 sg13g2_buf_1" for name in CONTROLS)
    return f"""* polfrac closed loop at {settings['corner']}
{includes(settings, root)}
.include {kit_cells}

* supplies and reference
vvddh vddh 0 {settings['vddh']}
vvdd vdd 0 {settings['vdd']}
vreference source 0 pulse(0 {settings['vdd']} {reference_delay_ns}n 50p 50p {period_ns / 2 - 0.05:.4f}n {period_ns:.4f}n)
rreference source refin 50

xtop refin outp outn ref pre sign {controls} vddh vdd 0 polfrac
cloadp outp 0 250f
cloadn outn 0 250f

* logic in Icarus, with kit buffers as its output drivers
vreset reset 0 pwl(0 0 20n 0 20.05n {settings['vdd']})
asample [ref reset] [d_ref d_reset] logic_in
.model logic_in adc_bridge in_low={float(settings['vdd']) / 2} in_high={float(settings['vdd']) / 2} rise_delay=1p fall_delay=1p
alogic [d_ref d_reset] [{digital}] logic
.model logic d_cosim simulation="ivlng" sim_args=["./loop_logic.vvp"]
adrive [{digital}] [{driven}] logic_out
.model logic_out dac_bridge out_low=0 out_high={settings['vdd']} t_rise=40p t_fall=40p
{buffers}

* preset tuning voltage, and a small imbalance of the tank so that it starts
.ic v(xtop.vctrl)={vctrl} v(xtop.xpfdcp.vcp)={vctrl} v(xtop.tankp)={KICK[0]} v(xtop.tankn)={KICK[1]}
.option method=trap
.tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p
.control
set filetype=binary
run
write loop.raw v(xtop.xpfdcp.refp) v(xtop.xpfdcp.divp) v(xtop.vctrl) i(vvddh) i(vvdd)
.endc
.end
"""


def analyse(vectors, vdd, vddh, stop_ns):
    t = vectors["time"]
    level = vdd / 2
    reference = measure.crossings(t, vectors["v(xtop.xpfdcp.refp)"], level, "fall")
    divided = measure.crossings(t, vectors["v(xtop.xpfdcp.divp)"], level, "fall")
    period = 1 / REFERENCE_HZ
    paired, error = measure.phase_errors(reference, divided, period)
    window = (stop_ns * 1e-9 - 20 * period, stop_ns * 1e-9)
    power = (measure.mean_power(t, vectors["i(vvddh)"], vddh, *window) + measure.mean_power(t, vectors["i(vvdd)"], vdd, *window))
    return {
        "residual_ps": measure.residual(error) * 1e12,
        "initial_error_ps": float(np.max(np.abs(error[:5]))) * 1e12,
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
    top.plot(paired * 1e6, error * 1e12, ".", markersize=2)
    top.set_ylabel("phase error (ps)")
    top.set_ylim(-300, 300)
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
    corner = settings["corner"]
    stop_ns = float(os.environ.get("POLFRAC_LOOP_STOP_NS", STOP_NS.get(corner, 1200)))
    vdd, vddh = float(settings["vdd"]), float(settings["vddh"])

    logic = root / "build" / "rtl" / "loop_logic.vvp"
    if not logic.exists():
        raise SystemExit("loop: build/rtl/loop_logic.vvp is missing; run make rtl")
    shutil.copy(logic, folder / "loop_logic.vvp")

    band, vctrl, gain = calibrate(settings, root, folder)
    (folder / "loop_logic.hex").write_text(logic_words(gain, band, icp=8))
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice(folder, "loop", loop_deck(settings, root, stop_ns, START_DELAY_NS, vctrl), minutes=55)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    if os.environ.get("POLFRAC_LOOP_SLICE"):
        print(f"cpu_s = {cpu:.4g}")
        print(f"cpu_s_per_cycle = {cpu / (stop_ns * 1e-9 * REFERENCE_HZ):.4g}")
        return 0
    figures, trace = analyse(read_raw(folder / "loop.raw"), vdd, vddh, stop_ns)
    figures |= {"band": band, "vctrl_preset_v": vctrl, "dtc_gain": gain, "stop_ns": stop_ns, "cpu_s": cpu}
    if figures["initial_error_ps"] < 100:
        raise SystemExit(f"loop: the run started only {figures['initial_error_ps']:.1f} ps from lock, not 100 ps or more")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot(folder / "lock.png", trace)
    (folder / "loop.raw").unlink()


if __name__ == "__main__":
    sys.exit(main())
