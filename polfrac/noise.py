import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BAND_HZ = (10e3, 75e6)
REFERENCE_HZ = 150e6
BOLTZMANN = 1.380649e-23

PUMP_CODE = 8
DTC_CODE = 512
# full regulator load: oscillator, CML cells and converters, output buffer
REGULATOR_LOAD_A = 16.5e-3

# noise sweeps run beyond the band, so that the grid is interpolated and never extrapolated
SWEEP_HZ = (5e3, 1e8)
SWEEP_PER_DECADE = 10
# edge noise is folded from up to here; a stage's node noise is far down by then
EDGE_SWEEP_HZ = (5e3, 2e11)

# oscillator measurements
SETTLE_NS = 10
KICKS = 32
KICK_SPACING = 6
KICK_CHARGE_C = 4e-15
KICK_WIDTH_S = 4e-12
STEPS_PER_CYCLE = 200
BIAS_POINTS = 8
HARMONICS = 6

# edge paths from the source to the detector's input, each node with the node that drives it;
# a held node keeps a latch in the state that it has just before the edge
REFERENCE_PATH = [("xrb.b", "xrb.a"), ("xrb.c", "xrb.b"), ("ref", "xrb.c"), ("xpr.inb", "ref"), ("refp", "xpr.inb")]
DTC_PATH = [("xdtc.head", "div"), *((f"xdtc.tap{tap}", "xdtc.head" if tap == 1 else f"xdtc.tap{tap - 1}") for tap in range(1, 9)),
            ("delayed", "xdtc.tap8"), ("xpd.inb", "delayed"), ("divp", "xpd.inb")]
HELD = {"refp": {"xpr.qb": "vdd"}, "divp": {"xpd.qb": "vdd"}}

ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|singular matrix|Unable to open|interrupted due to error|^Undefined parameter")


class SimulationError(RuntimeError):
    pass


@dataclass
class Sources:
    """Noise sources at one corner, each a one-sided density on frequency_hz, referred to where it enters the loop."""
    corner: str
    frequency_hz: np.ndarray
    pump_a2: np.ndarray
    filter_v2: np.ndarray
    reference_s2: np.ndarray
    dtc_s2: np.ndarray
    oscillator_rad2: np.ndarray
    notes: dict = field(default_factory=dict)


def settings():
    try:
        values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("corner", "dir", "header", "netlist", "vdd", "vddh")}
    except KeyError as missing:
        raise SimulationError(f"noise: {missing} is not set; run through signoff") from None
    return values


def grid(points=161):
    return np.geomspace(*BAND_HZ, points)


def simulate(setting, name, body, minutes=5):
    """Run one deck at the corner of the run, in its noise folder; returns ngspice's printed output."""
    folder = Path(setting["dir"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {setting['header']}\n.include {setting['netlist']}\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"noise: ngspice ran out of time on {name}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or ERRORS.search(output):
        raise SimulationError(f"noise: ngspice failed on {name}; see {folder / (name + '.log')}")
    return output


def printed(output, name):
    """A value that ngspice printed as 'name = value'; a missing one raises."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", output, re.I)
    if not found:
        raise SimulationError(f"noise: ngspice printed no value for {name}")
    return float(found[-1])


def read_spectra(path):
    """Vectors of a real ngspice binary raw file by name, names kept whole (noise generators have spaces in theirs)."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SimulationError(f"noise: {path} is missing") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"noise: {path} has no binary section")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    fields, names = {}, []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            for entry in lines[number + 1:]:
                parts = entry.strip("\n").split("\t")
                if len(parts) < 4 or not parts[1].strip().isdigit():
                    raise SimulationError(f"noise: {path} has an unreadable variable line {entry!r}")
                names.append(parts[2].strip().lower())
            break
    if "complex" in fields.get("flags", "") or "real" not in fields.get("flags", ""):
        raise SimulationError(f"noise: {path} is not real data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SimulationError(f"noise: {path} lacks its counts") from None
    if len(names) != count or points < 1:
        raise SimulationError(f"noise: {path} lists {len(names)} variables of {count}, {points} points")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise SimulationError(f"noise: {path} holds {body.size // count} points of {points}")
    table = body[:count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"noise: {path} holds a value that is not a number")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def spectrum(path, frequencies):
    """Output noise of a .noise sweep in V^2/Hz (squared here), moved onto frequencies by log-log interpolation."""
    vectors = read_spectra(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise SimulationError(f"noise: {path} is not a noise spectrum")
    return resample(vectors["frequency"], vectors["onoise_spectrum"] ** 2, frequencies)


def resample(known_hz, density, frequencies):
    known_hz, density = np.asarray(known_hz, float), np.asarray(density, float)
    if known_hz.size < 2 or np.any(np.diff(known_hz) <= 0) or np.any(density < 0):
        raise SimulationError("noise: a spectrum is not on a rising grid of positive values")
    if frequencies.min() < known_hz[0] * (1 - 1e-9) or frequencies.max() > known_hz[-1] * (1 + 1e-9):
        raise SimulationError(f"noise: a spectrum covers {known_hz[0]:.3g} to {known_hz[-1]:.3g} Hz, not the grid")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequencies), np.log(known_hz), np.log(floor)))


def sweep(lower=SWEEP_HZ[0], upper=SWEEP_HZ[1], per_decade=SWEEP_PER_DECADE):
    return f"dec {per_decade} {lower:.6g} {upper:.6g}"


def supplies(setting):
    return f"vvdd vdd 0 {setting['vdd']}\nvvddh vddh 0 {setting['vddh']}\nven en 0 {setting['vdd']}"


def regulator():
    """The regulator at full load, which sets vreg and the pump's reference current."""
    return f"xldo en iref vreg vddh 0 ldo\nrload vreg 0 {2.5 / REGULATOR_LOAD_A:.2f} noisy=0"


# pump

def pump(setting, frequencies, vctrl, on_time_s, code=PUMP_CODE):
    """Output current noise of the pump into the filter in A^2/Hz.

    In lock up and dn are both on for the detector's overlap and both off otherwise, so the density is the on-state
    density weighted by the duty (on_time_s times the reference frequency) plus the off-state density weighted by the
    rest. Both are .noise runs at their operating point, with vcp held at vctrl and its current read by a 1 ohm
    transresistance; the regulator's reference current and its noise are included."""
    duty = on_time_s * REFERENCE_HZ
    if not 0 < duty < 1:
        raise SimulationError(f"noise: a pump on-time of {on_time_s * 1e12:.1f} ps gives no duty")
    vdd = float(setting["vdd"])
    codes = "\n".join(f"vicp{bit} icp{bit} 0 {vdd * (code >> bit & 1)}" for bit in range(3, -1, -1))
    body = f"""{supplies(setting)}
{regulator()}
vup up 0 dc {vdd} ac 1
vdn dn 0 {vdd}
{codes}
vhold hold 0 0
vhsel1 hsel1 0 0
vhsel0 hsel0 0 0
xcp up dn iref icp3 icp2 icp1 icp0 hold hsel1 hsel0 vcp vdd 0 cp
vout vcp 0 {vctrl}
hsense sense 0 vout 1
.control
set num_threads=1
set filetype=binary
op
print i(vout)
noise v(sense) vup {sweep()}
setplot noise1
write pump_on.raw
alter vup dc=0
alter vdn dc=0
op
print i(vout)
noise v(sense) vup {sweep()}
setplot noise3
write pump_off.raw
.endc
"""
    simulate(setting, "pump", body)
    folder = Path(setting["dir"]) / "noise"
    on = spectrum(folder / "pump_on.raw", frequencies)
    off = spectrum(folder / "pump_off.raw", frequencies)
    return duty * on + (1 - duty) * off, duty


# loop filter

def loop_filter(setting, frequencies, vctrl):
    """Open-circuit noise voltage of the filter at vctrl in V^2/Hz, the pump's port left open as the pump's output is."""
    body = f"""xlf vcp vctrl 0 lf
* a noiseless gigaohm path sets the operating point of the open port
vbias bias 0 dc {vctrl} ac 1
rbias bias vcp 1g noisy=0
.control
set num_threads=1
set filetype=binary
noise v(vctrl) vbias {sweep()}
setplot noise1
write filter.raw
.endc
"""
    simulate(setting, "filter", body)
    return spectrum(Path(setting["dir"]) / "noise" / "filter.raw", frequencies)
