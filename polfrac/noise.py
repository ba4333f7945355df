import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from polfrac import blocks as cells
from polfrac import measure

BAND_HZ = (10e3, 75e6)
REFERENCE_HZ = 150e6

PUMP_CODE = 8
DTC_CODE = 512
# full regulator load: oscillator, CML cells and converters, output buffer
REGULATOR_LOAD_A = 16.5e-3

# noise sweeps run beyond the band, so that the grid is interpolated and never extrapolated
SWEEP_HZ = (5e3, 1e8)
SWEEP_PER_DECADE = 10
# the trim's ends: its largest code either way
TRIM_ENDS = {"plus": 1, "minus": -1}
# edge noise is folded from the sweep and a power-law tail beyond it
EDGE_SWEEP_HZ = (5e3, 1e11)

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
                    r"no such command|Unable to open|interrupted due to error|^Undefined parameter")


class SimulationError(RuntimeError):
    pass


@dataclass
class Sources:
    """Noise sources at one corner, each a one-sided density on frequency_hz, referred to where it enters the loop:
    the pump's and the offset trim's output currents, the filter's open-circuit voltage at vctrl, the sampled edge times of the reference
    path and of the DTC path at the detector, and the free-running oscillator's phase. ngspice's devices are silent
    in transient, so these are estimates from .noise and simulated sensitivities, not noise seen in a run."""
    corner: str
    frequency_hz: np.ndarray
    pump_a2: np.ndarray
    trim_a2: np.ndarray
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"noise: ngspice ran out of time on {name}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"deck noise/{name}: {used:.1f} s of CPU", flush=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or ERRORS.search(output):
        raise SimulationError(f"noise: ngspice failed on {name}; see {folder / (name + '.log')}")
    return output


def printed(output, name):
    """A value that ngspice printed as 'name = value'; a missing one raises."""
    found = measure.printed_values(output, name)
    if not found:
        raise SimulationError(f"noise: ngspice printed no value for {name}")
    return found[-1]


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
setplot previous
write pump_on.raw
alter vup dc=0
alter vdn dc=0
op
print i(vout)
noise v(sense) vup {sweep()}
setplot previous
write pump_off.raw
.endc
"""
    simulate(setting, "pump", body)
    folder = Path(setting["dir"]) / "noise"
    on = spectrum(folder / "pump_on.raw", frequencies)
    off = spectrum(folder / "pump_off.raw", frequencies)
    return duty * on + (1 - duty) * off, duty


# offset trim

def trim_ports(setting, bits=None):
    """The trim cell's nodes in the order of its ports as the netlist declares them, vss on ground; its code
    bits must be trim{bits - 1} to trim0, bits being the logic's trim width."""
    bits = cells.TRIM_BITS if bits is None else bits
    try:
        text = Path(setting["netlist"]).read_text()
    except OSError:
        raise SimulationError(f"noise: the netlist {setting['netlist']} is missing") from None
    found = re.search(rf"(?mi)^\.subckt\s+{re.escape(cells.TRIM_CELL)}\s([^\n]*(?:\n\+[^\n]*)*)", text)
    if found is None:
        raise SimulationError(f"noise: the netlist has no {cells.TRIM_CELL}")
    ports = [port.lower() for port in found.group(1).replace("\n+", " ").split() if "=" not in port]
    code = [f"trim{bit}" for bit in range(bits - 1, -1, -1)]
    known = {"iref", "vcp", "vdd", "vss", *(f"icp{bit}" for bit in range(4)), *code}
    if len(set(ports)) != len(ports) or set(ports) != known:
        raise SimulationError(f"noise: {cells.TRIM_CELL} has ports {' '.join(ports)}, not iref, icp3 to icp0, "
                              f"trim{bits - 1} to trim0, vcp, vdd and vss")
    return ["0" if port == "vss" else port for port in ports]


def trim(setting, frequencies, vctrl, code=PUMP_CODE, bits=None):
    """Output current noise of the offset trim into the filter in A^2/Hz, and its current at each end of its range.

    The trim's current flows all the time, so its density enters ungated, unlike the pump's. Each end of the
    range (the largest code either way) is a .noise run at its operating point with vcp held at vctrl and its
    current read by a 1 ohm transresistance, as the pump's is; the pump sits beside it with both outputs off,
    since the pump's diode sets iref for both, and the regulator's reference current and its noise are
    included. The larger density of the two ends is taken at each frequency."""
    bits = cells.TRIM_BITS if bits is None else bits
    nodes = trim_ports(setting, bits)
    largest = (1 << bits - 1) - 1
    vdd = float(setting["vdd"])
    codes = "\n".join(f"vicp{bit} icp{bit} 0 {vdd * (code >> bit & 1)}" for bit in range(3, -1, -1))
    levels = "\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in range(bits - 1, -1, -1))
    runs = []
    for name, value in TRIM_ENDS.items():
        word = value * largest & (1 << bits) - 1
        runs += [f"alter vtrim{bit} dc={vdd * (word >> bit & 1)}" for bit in range(bits - 1, -1, -1)]
        runs += ["op", f"let trim_{name}_a = i(vout)", f"print trim_{name}_a", f"noise v(sense) vup {sweep()}",
                 "setplot previous", f"write trim_{name}.raw"]
    # the default solver: KLU breaks .noise
    body = f"""{supplies(setting)}
{regulator()}
vup up 0 dc 0 ac 1
vdn dn 0 0
{codes}
vhold hold 0 0
vhsel1 hsel1 0 0
vhsel0 hsel0 0 0
xcp up dn iref icp3 icp2 icp1 icp0 hold hsel1 hsel0 pumpout vdd 0 cp
vpump pumpout 0 {vctrl}
{levels}
xtrim {' '.join(nodes)} {cells.TRIM_CELL}
vout vcp 0 {vctrl}
hsense sense 0 vout 1
.control
set num_threads=1
set filetype=binary
{chr(10).join(runs)}
.endc
"""
    folder = Path(setting["dir"]) / "noise"
    for name in TRIM_ENDS:
        (folder / f"trim_{name}.raw").unlink(missing_ok=True)
    output = simulate(setting, "trim", body)
    currents = {name: printed(output, f"trim_{name}_a") for name in TRIM_ENDS}
    if not currents["plus"] > currents["minus"]:
        raise SimulationError(f"noise: the trim gives {currents['plus'] * 1e6:.3f} uA at code {largest} and "
                              f"{currents['minus'] * 1e6:.3f} uA at {-largest}: a positive code must source into vcp")
    densities = [spectrum(folder / f"trim_{name}.raw", frequencies) for name in TRIM_ENDS]
    return np.maximum(*densities), currents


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
setplot previous
write filter.raw
.endc
"""
    simulate(setting, "filter", body)
    return spectrum(Path(setting["dir"]) / "noise" / "filter.raw", frequencies)


# oscillator

def tank(setting, band, vctrl):
    """The oscillator at one band and a held vctrl, loaded as in the top, from an ideal vreg."""
    vdd = float(setting["vdd"])
    levels = "\n".join(f"vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(3, -1, -1))
    return f"""vvreg vreg 0 2.5
vtune vctrl 0 dc {vctrl} ac 1
{levels}
xvco vctrl b3 b2 b1 b0 tankp tankn vreg 0 vco
xoutbuf tankp tankn outp outn vreg 0 outbuf
cloadp outp 0 250f
cloadn outn 0 250f
* divider input and wire, as in the top
cdividerp tankp 0 3f
cdividern tankn 0 3f
cwiretankp tankp 0 40f
cwiretankn tankn 0 40f
"""


def transient(setting, name, body, stop_s, step_s):
    from polfrac.raw import read_raw

    text = f"""{body}
.option method=trap
.control
set num_threads=1
set filetype=binary
tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}
write {name}.raw v(tankp) v(tankn)
.endc
"""
    simulate(setting, name, text, minutes=10)
    path = Path(setting["dir"]) / "noise" / f"{name}.raw"
    try:
        vectors = read_raw(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"noise: {error}") from None
    return vectors["time"], vectors["v(tankp)"] - vectors["v(tankn)"], vectors


def impulse_sensitivity(t, v, kick_times, charges, settle_cycles=3, trend=2):
    """Phase within the cycle (0 to 1 from the rising zero crossing of v) and phase step per coulomb of each kick.

    The rising zero crossings are fitted by a slow polynomial trend of the given degree plus a step at each kick.
    Kicks of alternating sign keep the steps apart from the trend, which takes up the slow settling of the
    varactor bias and any AM to FM tail; crossings within settle_cycles of a kick are left out."""
    from polfrac import measure

    try:
        crossings = measure.crossings(t, v, 0.0, "rise")
    except ValueError as error:
        raise SimulationError(f"noise: the oscillator waveform is unreadable: {error}") from None
    kicks = np.asarray(kick_times, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), kicks.shape)
    if kicks.size < 2 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0) or np.any(charges == 0):
        raise SimulationError("noise: an ISF needs two kicks or more, in time order, each with a charge")
    before = crossings[crossings < kicks[0]]
    if before.size < 8:
        raise SimulationError(f"noise: {before.size} oscillator cycles before the first kick, 8 needed")
    period = float(np.median(np.diff(before[-8:])))
    used = crossings[crossings >= before[-8]]
    cycles = np.rint((used - used[0]) / period)
    if np.any(np.diff(cycles) != 1) or used[-1] < kicks[-1]:
        raise SimulationError("noise: the oscillator skipped a cycle or stopped during the kicks")

    after = used[:, None] > kicks[None, :]
    since = np.where(after, used[:, None] - kicks[None, :], np.inf).min(axis=1)
    keep = since > settle_cycles * period
    counts = np.bincount(after.sum(axis=1)[keep], minlength=kicks.size + 1)
    if np.any(counts < 2):
        raise SimulationError("noise: a kick has fewer than two settled cycles after it")
    scale = cycles / cycles[-1]
    slow = np.column_stack([scale ** power for power in range(trend + 1)])
    design = np.column_stack([slow, -after.astype(float) * period / (2 * np.pi)])
    solution = np.linalg.lstsq(design[keep], used[keep], rcond=None)[0]
    steps = solution[trend + 1:]

    previous = used[np.searchsorted(used, kicks) - 1]
    phases = ((kicks - previous) / period) % 1.0
    return phases, steps / charges


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a Fourier series in the phase (0 to 1) by least squares: a0, then a_k and b_k."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 2 * harmonics + 1:
        raise SimulationError(f"noise: {phases.size} points cannot fit {harmonics} harmonics")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    angle = 2 * np.pi * np.asarray(phases, float)[:, None] * np.arange(1, harmonics + 1)[None, :]
    return np.column_stack([np.ones(angle.shape[0]), np.cos(angle), np.sin(angle)])


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ coefficients


def kick_source(times, charges, width_s=KICK_WIDTH_S):
    """Triangular current pulses from tankn into tankp, each carrying its charge."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        points += [f"{time - width_s / 2:.6e} 0", f"{time:.6e} {2 * charge / width_s:.6e}", f"{time + width_s / 2:.6e} 0"]
    return "ikick tankn tankp pwl(" + "\n+ ".join(" ".join(points[index:index + 6]) for index in range(0, len(points), 6)) + ")"


def flicker(name):
    lowered = name.lower()
    return any(mark in lowered for mark in ("1/f", "1overf", "flicker"))


def oscillator(setting, frequencies, band, vctrl, kvco_hz_v=None):
    """Free-running phase noise of the oscillator in rad^2/Hz, one-sided, against offset.

    The ISF comes from KICKS small charge kicks between the tank nodes in one transient, each at another point
    of the cycle. The device noise comes from .noise with the tank nodes held at BIAS_POINTS voltages of one
    settled cycle, as the differential current into the holding sources; the white part is read at the carrier
    and the flicker generators at the offset. They are combined as in Hajimiri and Lee, "A general theory of phase
    noise in electrical oscillators": the white part by the cycle mean of ISF squared times density, and each
    flicker generator by the square of the cycle mean of ISF times its amplitude. The varactor gates' bias noise
    moves the frequency as vctrl does, with the opposite sign, and is added through kvco_hz_v; without one, the
    gain is measured from a second settled run 50 mV higher."""
    start = "istart tankn tankp pulse(0 200u 10p 10p 10p 50p 1)"
    body = tank(setting, band, vctrl) + start
    guess = 1 / 4.5e9
    t, v, vectors = transient(setting, "oscillator_settle", body, SETTLE_NS * 1e-9, guess / STEPS_PER_CYCLE)
    from polfrac import measure

    crossings = measure.crossings(t, v, 0.0, "rise")
    if crossings.size < 20:
        raise SimulationError(f"noise: the oscillator made {crossings.size} cycles in {SETTLE_NS} ns")
    period = float(np.mean(np.diff(crossings[-8:])))
    carrier = 1 / period
    if kvco_hz_v is None:
        higher = tank(setting, band, vctrl + 0.05) + start
        t_high, v_high, _ = transient(setting, "oscillator_gain", higher, SETTLE_NS * 1e-9, guess / STEPS_PER_CYCLE)
        faster = measure.crossings(t_high, v_high, 0.0, "rise")
        if faster.size < 20:
            raise SimulationError("noise: the oscillator stopped 50 mV up")
        kvco_hz_v = (1 / float(np.mean(np.diff(faster[-8:]))) - carrier) / 0.05
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = crossings[-2] + phases * period
    held = [(float(np.interp(moment, t, vectors["v(tankp)"])), float(np.interp(moment, t, vectors["v(tankn)"])))
            for moment in moments]

    kicks = SETTLE_NS * 1e-9 + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    charges = KICK_CHARGE_C * (1 - 2 * (np.arange(KICKS) % 2))
    t, v, _ = transient(setting, "oscillator_isf", body + "\n" + kick_source(kicks, charges), stop, period / STEPS_PER_CYCLE)
    kick_phases, sensitivity = impulse_sensitivity(t, v, kicks, charges)
    coefficients = fourier_fit(kick_phases, sensitivity)
    at_bias = fourier_value(coefficients, phases)

    runs = []
    for index, (positive, negative) in enumerate(held):
        runs.append(f"alter vhp dc={positive:.6f}\nalter vhn dc={negative:.6f}\n"
                    f"noise v(sense) vhp dec {SWEEP_PER_DECADE} {SWEEP_HZ[0]:.6g} {carrier * 1.2:.6g} 1\n"
                    f"setplot previous\nwrite oscillator_bias{index}.raw\n")
    gates = " ".join(f"xvco.{gate} 0" for gate in ("gatep_low", "gatep_high", "gaten_low", "gaten_high"))
    text = f"""{tank(setting, band, vctrl)}
vhp tankp 0 dc {held[0][0]:.6f} ac 1
vhn tankn 0 dc {held[0][1]:.6f}
* differential current into the holding sources, through a 1 ohm transresistance
hp half 0 vhp 0.5
hn sense half vhn -0.5
egate gates 0 poly(4) {gates} 0 0.25 0.25 0.25 0.25
.control
set num_threads=1
set filetype=binary
{''.join(runs)}noise v(gates) vtune {sweep()}
setplot previous
write oscillator_gates.raw
.endc
"""
    simulate(setting, "oscillator_bias", text)
    folder = Path(setting["dir"]) / "noise"

    white = np.zeros(BIAS_POINTS)
    generators = {}
    for index in range(BIAS_POINTS):
        vectors = read_spectra(folder / f"oscillator_bias{index}.raw")
        known = vectors.get("frequency")
        if known is None or "onoise_spectrum" not in vectors:
            raise SimulationError(f"noise: oscillator_bias{index}.raw is not a noise spectrum")
        white[index] = resample(known, vectors["onoise_spectrum"] ** 2, np.array([carrier]))[0]
        for name, values in vectors.items():
            if name.startswith("onoise_") and flicker(name):
                generators.setdefault(name, np.zeros((BIAS_POINTS, frequencies.size)))[index] = resample(known, values ** 2, frequencies)
    if not generators:
        raise SimulationError("noise: the oscillator's .noise lists no flicker generator")

    offset = 2 * np.pi * frequencies
    density = np.mean(at_bias ** 2 * white) * np.ones_like(frequencies)
    for amplitude in generators.values():
        density += np.mean(at_bias[:, None] * np.sqrt(amplitude), axis=0) ** 2
    phase = density / offset ** 2
    tuning = kvco_hz_v ** 2 * spectrum(folder / "oscillator_gates.raw", frequencies) / frequencies ** 2
    notes = {"carrier_hz": carrier, "kvco_hz_v": kvco_hz_v, "isf_mean_rad_c": coefficients[0], "isf_rms_rad_c": float(np.sqrt(np.mean(sensitivity ** 2))),
             "white_a2_hz": float(np.mean(white)), "tuning_rad2": tuning}
    return phase + tuning, notes


# reference path and DTC

def edge_circuit(setting, code, vctrl, divider_delay_s, part="both"):
    """Reference buffer and pulse cell, DTC and pulse cell, into the detector and pump, fed through 50 ohm with
    50 ps edges; the reference's rising edge at 1 ns and the divider's falling edge at divider_delay_s both reach
    the detector as falling edges. The reference starts at mid-rail, the mean of its square wave, and falls at
    0.2 ns, so that the AC-coupled buffer sees the swing about its self-bias that it has in steady state and
    its pulse cell is armed. One part alone drives the detector with the other input held idle, for .noise."""
    vdd = float(setting["vdd"])
    bits = " ".join(f"c{bit}" for bit in range(9, -1, -1))
    levels = "\n".join(f"vc{bit} c{bit} 0 {vdd * (code >> bit & 1)}" for bit in range(9, -1, -1))
    reference = f"""vreference rsource 0 pwl(0 {vdd / 2} 0.2n {vdd / 2} 0.25n 0 1n 0 1.05n {vdd})
rreference rsource refin 50
xrb refin ref vdd 0 refbuf
xpr ref refp vdd 0 pulse
* the logic's clock tree and the wire, as in the top
cclock ref 0 40f
cwireref ref 0 10f
"""
    divider = f"""vdivider dsource 0 pwl(0 {vdd} {divider_delay_s:.6e} {vdd} {divider_delay_s + 50e-12:.6e} 0)
rdivider dsource div 50
{levels}
xdtc div {bits} delayed vdd 0 dtc
xpd delayed divp vdd 0 pulse
cwiredelayed delayed 0 5f
cwirediv div 0 5f
"""
    pump = f"""xbb up dn rst sign vdd 0 bbpd
csign sign 0 5f
iref 0 iref 20u
xcp up dn iref 0 0 0 {vdd} 0 0 0 vcp vdd 0 cp
vpump vcp 0 {vctrl}
"""
    if part == "reference":
        return f"vvdd vdd 0 {vdd}\n{reference}videle divp 0 {vdd}\nxpfd refp divp up dn rst vdd 0 pfd\n"
    if part == "dtc":
        return f"vvdd vdd 0 {vdd}\n{divider}videle refp 0 {vdd}\nxpfd refp divp up dn rst vdd 0 pfd\n"
    return f"vvdd vdd 0 {vdd}\n{reference}{divider}xpfd refp divp up dn rst vdd 0 pfd\n{pump}"


PATH_NODES = ["refin", "div"] + [node for node, _ in REFERENCE_PATH + DTC_PATH] + ["up", "dn"]


def edge_run(setting, name, code, vctrl, divider_delay_s):
    from polfrac.raw import read_raw

    saved = " ".join(f"v({node})" for node in PATH_NODES)
    vdd = float(setting["vdd"])
    # both latches idle, or the operating point may leave one set until the first reset
    text = f"""{edge_circuit(setting, code, vctrl, divider_delay_s)}
.ic v(up)=0 v(dn)=0 v(xpfd.xu)=0 v(xpfd.xd)=0 v(xpfd.xub)={vdd} v(xpfd.xdb)={vdd}
.option method=trap
.control
set num_threads=1
set filetype=binary
tran 2p 3.2n 0 2p
write {name}.raw {saved}
.endc
"""
    simulate(setting, name, text)
    try:
        return read_raw(Path(setting["dir"]) / "noise" / f"{name}.raw")
    except (OSError, ValueError) as error:
        raise SimulationError(f"noise: {error}") from None


def follow(vectors, path, source, edge, level, after=0.0):
    """Time and slope at each node of a path, following the source's first edge after a time node by node."""
    from polfrac import measure

    t = vectors["time"]
    try:
        start = measure.crossings(t, vectors[f"v({source})"], level, edge)
        start = start[start > after]
    except (KeyError, ValueError) as error:
        raise SimulationError(f"noise: no edge at {source}: {error}") from None
    if start.size == 0:
        raise SimulationError(f"noise: no {edge} edge at {source}")
    moment, found = start[0], []
    for node, _ in path:
        v = vectors[f"v({node})"]
        above = v > level
        # a node may start to move before its driver reaches mid-rail
        index = np.nonzero((above[:-1] != above[1:]) & (t[1:] > moment - 50e-12))[0]
        if index.size == 0:
            raise SimulationError(f"noise: the edge stops before {node}")
        at = index[0]
        slope = (v[at + 1] - v[at]) / (t[at + 1] - t[at])
        moment = t[at] + (level - v[at]) / slope
        found.append((node, moment, abs(slope), "rise" if slope > 0 else "fall"))
    return found


def pulse_width(vectors, node, level, after):
    from polfrac import measure

    t, v = vectors["time"], vectors[f"v({node})"]
    rises, falls = measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise SimulationError(f"noise: {node} did not pulse")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise SimulationError(f"noise: {node} rose and stayed high")
    return falls[0] - rises[0]


def edges(setting, code=DTC_CODE, vctrl=0.575, aligned=True):
    """Slopes along both paths and the detector's overlap (mean width of up and dn) with the edges aligned.

    Without aligned, the slopes come from the probe run and there is no overlap: the slopes of the two runs
    differ by up to 2%, as much upstream of the detector as at its inputs, which is the slope reading's own
    spread on another time grid."""
    level = float(setting["vdd"]) / 2
    guess = 1e-9 + 25e-12
    probe = edge_run(setting, "edges_probe", code, vctrl, guess)
    reference = follow(probe, REFERENCE_PATH, "refin", "rise", level, 0.6e-9)
    divided = follow(probe, DTC_PATH, "div", "fall", level)
    if aligned:
        # both detector inputs fall together when the divider's edge leads by the difference of the path delays
        delay = guess + reference[-1][1] - divided[-1][1]
        run = edge_run(setting, "edges", code, vctrl, delay)
        reference = follow(run, REFERENCE_PATH, "refin", "rise", level, 0.6e-9)
        divided = follow(run, DTC_PATH, "div", "fall", level)
    for path in (reference, divided):
        if path[-1][3] != "fall":
            raise SimulationError(f"noise: {path[-1][0]} rises where the detector needs a falling edge")
    timing = {"reference": reference, "dtc": divided}
    if aligned:
        widths = [pulse_width(run, node, level, min(reference[-1][1], divided[-1][1]) - 50e-12) for node in ("up", "dn")]
        timing |= {"phase_error_s": divided[-1][1] - reference[-1][1], "on_time_s": float(np.mean(widths)),
                   "up_s": widths[0], "dn_s": widths[1]}
    return timing


def folded(known_hz, density, frequencies, aperture_s=0.0, rate=REFERENCE_HZ):
    """One-sided density of a stationary noise read once a period of rate through an aperture of aperture_s: the sum
    of its aliases, each weighted by sinc squared of frequency times aperture."""
    known_hz, density = np.asarray(known_hz, float), np.asarray(density, float)
    if known_hz.size < 2 or np.any(np.diff(known_hz) <= 0) or np.any(density < 0) or frequencies.min() < known_hz[0]:
        raise SimulationError("noise: a spectrum to fold is not on a rising grid that covers the band")
    multiples = np.arange(-int(known_hz[-1] // rate) - 1, int(known_hz[-1] // rate) + 2)
    shifted = np.abs(frequencies[:, None] + multiples[None, :] * rate)
    inside = (shifted >= known_hz[0]) & (shifted <= known_hz[-1])
    values = np.zeros(shifted.shape)
    values[inside] = np.exp(np.interp(np.log(shifted[inside]), np.log(known_hz), np.log(np.maximum(density, 1e-300))))
    total = (values * np.sinc(shifted * aperture_s) ** 2).sum(axis=1)

    # beyond the sweep the density follows its last decade's power law under the aperture's envelope,
    # and that part folds to a flat density
    decade = known_hz >= known_hz[-1] / 10
    exponent = np.polyfit(np.log(known_hz[decade]), np.log(np.maximum(density[decade], 1e-300)), 1)[0]
    top = known_hz[-1]
    if aperture_s > 0:
        if exponent >= 1:
            raise SimulationError(f"noise: a node's noise rises as f^{exponent:.2f} at the end of its sweep")
        # sinc squared averages half its envelope
        tail = density[-1] * top / (np.pi * top * aperture_s) ** 2 / (1 - exponent) / 2
    else:
        if exponent > -1.2:
            raise SimulationError(f"noise: a node's noise falls as f^{exponent:.2f} at the end of its sweep, too slowly to bound")
        tail = density[-1] * top / (-exponent - 1)
    return total + 2 * tail / rate


def charge_density(known_hz, current_a2, capacitance_f, slope_v_s, vdd, frequencies):
    """Sampled edge-time density from a node's noise current: a charge q on the node during the transition
    (vdd over slope long) moves the crossing by q / (C slope)."""
    aperture = vdd / slope_v_s
    return folded(known_hz, np.asarray(current_a2, float) * (aperture / (capacitance_f * slope_v_s)) ** 2, frequencies, aperture)


def edge_noise(setting, frequencies, path, slopes, name, code=DTC_CODE, vctrl=0.575):
    """Sampled edge-time density of a path in s^2/Hz, by two estimates, each node's contribution folded at the
    reference rate through an aperture of vdd over its slope, since an edge averages faster noise over its own
    transition. The driver of each node is held so that the node sits at mid-rail.

    The voltage estimate is the node's noise voltage there over the square of its slope in the aligned run. The
    bias point has the stage's full small-signal gain, which an edge passes in a few tens of ps, so that estimate
    is an upper bound at low offsets. The charge estimate takes the node's short-circuit noise current there (the
    node held at mid-rail as well) and the crossing's sensitivity to charge on the node, one over capacitance
    times slope, for the transition's duration: its density is the current's times (aperture / (C slope))^2,
    with C from the held node's susceptance at 1 GHz. The charge estimate is returned as the source."""
    vdd = float(setting["vdd"])
    holds, steps = [], []
    for index, (node, driver) in enumerate(path):
        holds.append(f"vhold{index} hold{index} 0 dc {vdd / 2} ac 1\nrhold{index} hold{index} {driver} 1e12 noisy=0\n"
                     f"vnode{index} fixed{index} 0 dc {vdd / 2} ac 0\nrnode{index} fixed{index} {node} 1e12 noisy=0\n"
                     f"hsense{index} sense{index} 0 vnode{index} 1")
        extra = HELD.get(node, {})
        for number, (held, level) in enumerate(extra.items()):
            holds.append(f"vheld{index}_{number} held{index}_{number} 0 {vdd if level == 'vdd' else 0}\n"
                         f"rheld{index}_{number} held{index}_{number} {held} 1e12 noisy=0")
        close = "".join(f"alter rheld{index}_{number} = 1e-3\n" for number in range(len(extra)))
        reopen = "".join(f"alter rheld{index}_{number} = 1e12\n" for number in range(len(extra)))
        steps.append(f"""alter rhold{index} = 1e-3
{close}dc vhold{index} 0 {vdd} 25m
meas dc coarse when v({node})={vdd / 2}
let lower = coarse - 30m
let upper = coarse + 30m
set lower = "$&lower"
set upper = "$&upper"
dc vhold{index} $lower $upper 1m
meas dc fine when v({node})={vdd / 2}
set fine = "$&fine"
alter vhold{index} dc = $fine
op
let bias{index} = v({node})
print bias{index}
noise v({node}) vhold{index} {sweep(*EDGE_SWEEP_HZ)}
setplot previous
write {name}{index}.raw
alter rnode{index} = 1e-3
noise v(sense{index}) vhold{index} {sweep(*EDGE_SWEEP_HZ)}
setplot previous
write {name}{index}_current.raw
alter vhold{index} ac = 0
alter vnode{index} ac = 1
ac lin 1 1g 1g
let capacitance{index} = -imag(i(vnode{index})) / (2 * pi * 1e9)
print capacitance{index}
alter vnode{index} ac = 0
alter rnode{index} = 1e12
alter rhold{index} = 1e12
{reopen}""")
    text = f"""{edge_circuit(setting, code, vctrl, 1e-9, name)}
{chr(10).join(holds)}
.control
set num_threads=1
set filetype=binary
{''.join(steps)}.endc
"""
    output = simulate(setting, name, text)
    folder = Path(setting["dir"]) / "noise"
    charge, voltage = np.zeros_like(frequencies), np.zeros_like(frequencies)
    nodes = {}
    for index, (node, _) in enumerate(path):
        bias = printed(output, f"bias{index}")
        if abs(bias - vdd / 2) > 0.02 * vdd:
            raise SimulationError(f"noise: {node} sits at {bias:.3f} V, not mid-rail, at its bias point")
        capacitance = printed(output, f"capacitance{index}")
        if not 0 < capacitance < 10e-12:
            raise SimulationError(f"noise: {node} reads {capacitance:.3g} F at its bias point")
        slope, aperture = slopes[node], vdd / slopes[node]
        spectra = []
        for suffix in ("", "_current"):
            vectors = read_spectra(folder / f"{name}{index}{suffix}.raw")
            if "frequency" not in vectors or "onoise_spectrum" not in vectors:
                raise SimulationError(f"noise: {name}{index}{suffix}.raw is not a noise spectrum")
            spectra.append((vectors["frequency"], vectors["onoise_spectrum"] ** 2))
        by_voltage = folded(spectra[0][0], spectra[0][1] / slope ** 2, frequencies, aperture)
        by_charge = charge_density(spectra[1][0], spectra[1][1], capacitance, slope, vdd, frequencies)
        nodes[node] = {"capacitance_f": capacitance, "charge_s2": by_charge, "voltage_s2": by_voltage}
        charge += by_charge
        voltage += by_voltage
    return charge, voltage, nodes


def measure_sources(setting, band, vctrl, kvco_hz_v=None, code=DTC_CODE, frequencies=None, on_time_s=None,
                    pump_code=PUMP_CODE):
    """Every source at the corner of the run, for the channel's band and vctrl and a DTC code. The pump's on-time
    is the detector's overlap in the aligned edge run unless one is given (the charge-curve bench has its own)."""
    frequencies = grid() if frequencies is None else np.asarray(frequencies, float)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    # the aligned edge run only gives the overlap, which a given on-time replaces
    timing = edges(setting, code, vctrl, aligned=on_time_s is None)
    pump_a2, duty = pump(setting, frequencies, vctrl, timing["on_time_s"] if on_time_s is None else on_time_s, pump_code)
    trim_a2, trim_currents = trim(setting, frequencies, vctrl, pump_code)
    filter_v2 = loop_filter(setting, frequencies, vctrl)
    reference_s2, reference_bound, _ = edge_noise(setting, frequencies, REFERENCE_PATH,
                                                  {node: slope for node, _, slope, _ in timing["reference"]}, "reference", code, vctrl)
    dtc_s2, dtc_bound, _ = edge_noise(setting, frequencies, DTC_PATH, {node: slope for node, _, slope, _ in timing["dtc"]},
                                      "dtc", code, vctrl)
    oscillator_rad2, notes = oscillator(setting, frequencies, band, vctrl, kvco_hz_v)
    notes = {key: value for key, value in notes.items() if key != "tuning_rad2"} | {
        "pump_duty": duty, "trim_plus_a": trim_currents["plus"], "trim_minus_a": trim_currents["minus"],
        "reference_voltage_s2": reference_bound, "dtc_voltage_s2": dtc_bound,
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started}
    if "on_time_s" in timing:
        notes |= {"overlap_s": timing["on_time_s"], "up_s": timing["up_s"], "dn_s": timing["dn_s"]}
    return Sources(setting["corner"], frequencies, pump_a2, trim_a2, filter_v2, reference_s2, dtc_s2, oscillator_rad2, notes)


def dtc_code_for(blocks, output_hz):
    """The DTC code that delays by half an output period more than code 0, the mean of the residue's span."""
    delays, codes = np.asarray(blocks.dtc_delay_s, float), np.asarray(blocks.dtc_code, float)
    if delays.size < 2 or np.any(np.diff(delays) <= 0):
        raise ValueError("the DTC curve must rise with its code")
    code = np.interp(delays[0] + 0.5 / output_hz, delays, codes)
    return int(np.clip(np.rint(code), 0, 1023))


def sources(setting, blocks, channel, frequencies=None):
    """Every source for a channel of the model (its band, vctrl and pump code, the oscillator gain and the pump's
    on-time from the model's Blocks of the same corner), with the DTC at the mean of the residue's span."""
    on_time = blocks.on_time_s if getattr(blocks, "on_time_s", 0) > 0 else None
    return measure_sources(setting, channel.band, channel.vctrl, channel.kvco(blocks), dtc_code_for(blocks, channel.output_hz),
                           frequencies, on_time, channel.icp)


def voltage_bound(sources):
    """The same sources with the edge paths' voltage-over-slope estimates, an upper bound at low offsets."""
    from dataclasses import replace

    return replace(sources, reference_s2=sources.notes["reference_voltage_s2"], dtc_s2=sources.notes["dtc_voltage_s2"])


def time_domain(sources, offset_hz=10e6):
    """Coefficients for the edge-by-edge model: vco_jitter_c_s, the oscillator's timing variance per second of run
    from its density at offset_hz (in its 1/f^2 region, where L(f) = f0^2 c / f^2), and input_jitter_s, the rms
    edge jitter of the reference path and the DTC together from their sampled density at the top of the band.
    Flicker is left out of both."""
    f = np.asarray(sources.frequency_hz, float)
    carrier = sources.notes["carrier_hz"]
    level = np.exp(np.interp(np.log(offset_hz), np.log(f), np.log(sources.oscillator_rad2)))
    edge = sources.reference_s2[-1] + sources.dtc_s2[-1]
    return {"vco_jitter_c_s": float(level * offset_hz ** 2 / (2 * carrier ** 2)),
            "input_jitter_s": float(np.sqrt(edge * REFERENCE_HZ / 2))}


# closed loop

SOURCES = ("reference", "dtc", "pump", "trim", "filter", "oscillator")


@dataclass
class Estimate:
    """Output phase noise by source (one-sided rad^2/Hz) and the jitter that each integrates to over the band."""
    corner: str
    frequency_hz: np.ndarray
    phase_rad2: dict
    jitter_ps: dict
    output_hz: float

    def figures(self):
        return {"jitter_ps": self.jitter_ps["total"]} | {f"jitter_{name}_ps": self.jitter_ps[name] for name in SOURCES}


def open_loop(frequencies, pump_a, r_ohm, c1_f, c2_f, kvco_hz_v, division, r3_ohm=0.0, c3_f=0.0):
    """Loop gain of the charge-pump loop, with the optional third pole R3 C3 after the filter."""
    s = 2j * np.pi * np.asarray(frequencies, float)
    admittance = s * c2_f + 1 / (r_ohm + 1 / (s * c1_f))
    if r3_ohm > 0 and c3_f > 0:
        admittance = admittance + 1 / (r3_ohm + 1 / (s * c3_f))
        impedance = 1 / admittance / (1 + s * r3_ohm * c3_f)
    else:
        impedance = 1 / admittance
    return pump_a * impedance * kvco_hz_v / (s * division)


def band_power(frequencies, density, band=BAND_HZ):
    """Integral of a one-sided density over the band, exact for a power law between grid points."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays of two points or more")
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a density must be finite and not negative on a rising grid")
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid covers {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, not the band")
    inside = (frequencies > low) & (frequencies < high)
    edges = np.array([low, high])
    positive = density > 0
    if np.all(positive):
        ends = np.exp(np.interp(np.log(edges), np.log(frequencies), np.log(density)))
    else:
        ends = np.interp(edges, frequencies, density)
    f = np.concatenate([[low], frequencies[inside], [high]])
    value = np.concatenate([[ends[0]], density[inside], [ends[1]]])
    total = 0.0
    for start, stop, first, last in zip(f[:-1], f[1:], value[:-1], value[1:]):
        if first > 0 and last > 0 and not np.isclose(first, last, rtol=1e-12, atol=0):
            exponent = np.log(last / first) / np.log(stop / start)
            if np.isclose(exponent, -1, rtol=0, atol=1e-9):
                total += first * start * np.log(stop / start)
            else:
                total += first * start / (exponent + 1) * ((stop / start) ** (exponent + 1) - 1)
        else:
            total += (first + last) / 2 * (stop - start)
    return total


def integrate(sources, pump_a, r_ohm, c1_f, c2_f, kvco_hz_v, division, reference_hz=REFERENCE_HZ, r3_ohm=0.0, c3_f=0.0,
              band=BAND_HZ):
    """Closed-loop output phase noise by source and the rms jitter in ps that each gives over the band."""
    f = np.asarray(sources.frequency_hz, float)
    loop = open_loop(f, pump_a, r_ohm, c1_f, c2_f, kvco_hz_v, division, r3_ohm, c3_f)
    tracking = np.abs(loop / (1 + loop)) ** 2
    rejection = np.abs(1 / (1 + loop)) ** 2
    output = division * reference_hz
    phase = {
        "reference": (2 * np.pi * output) ** 2 * tracking * sources.reference_s2,
        "dtc": (2 * np.pi * output) ** 2 * tracking * sources.dtc_s2,
        "pump": (2 * np.pi * division / pump_a) ** 2 * tracking * sources.pump_a2,
        "trim": (2 * np.pi * division / pump_a) ** 2 * tracking * sources.trim_a2,
        "filter": (kvco_hz_v / f) ** 2 * rejection * sources.filter_v2,
        "oscillator": rejection * sources.oscillator_rad2,
    }
    phase["total"] = sum(phase[name] for name in SOURCES)
    jitter = {name: float(np.sqrt(band_power(f, density, band)) / (2 * np.pi * output) * 1e12) for name, density in phase.items()}
    return Estimate(sources.corner, f, phase, jitter, output)


def integrate_blocks(sources, blocks, band, vctrl, division, pump_code=PUMP_CODE, band_hz=BAND_HZ):
    """As integrate, with the loop taken from the model's Blocks of the same corner: the mean of the pump's up and
    down currents scaled to the pump code, the filter, and the oscillator gain at the band and vctrl."""
    pump_a = (blocks.icp_up_a + blocks.icp_dn_a) / 2 * float(blocks.pump_scale[pump_code])
    return integrate(sources, pump_a, blocks.r_ohm, blocks.c1_f, blocks.c2_f, blocks.kvco(band, vctrl), division,
                     blocks.reference_hz, blocks.r3_ohm, blocks.c3_f, band_hz)


def plot(path, estimate):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for name in (*SOURCES, "total"):
        level = 10 * np.log10(np.maximum(estimate.phase_rad2[name], 1e-30) / 2)
        axes.semilogx(estimate.frequency_hz, level, label=f"{name} ({estimate.jitter_ps[name]:.3f} ps)",
                      linewidth=2 if name == "total" else 1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {estimate.corner}, {estimate.output_hz / 1e9:.3f} GHz: model estimate", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# first-cut loop of the architecture, for a run of this module alone
NOMINAL = {"pump_a": 200e-6, "r_ohm": 6.3e3, "c1_f": 95e-12, "c2_f": 7.3e-12, "division": 29.6875, "r3_ohm": 3e3, "c3_f": 1e-12}


def main(arguments):
    band = int(arguments[0]) if arguments else 7
    vctrl = float(arguments[1]) if len(arguments) > 1 else 0.55
    setting = settings()
    sources = measure_sources(setting, band, vctrl)
    estimate = integrate(sources, kvco_hz_v=sources.notes["kvco_hz_v"], **NOMINAL)
    bound = integrate(voltage_bound(sources), kvco_hz_v=sources.notes["kvco_hz_v"], **NOMINAL)
    figures = estimate.figures() | {"jitter_bound_ps": bound.jitter_ps["total"], "jitter_reference_bound_ps": bound.jitter_ps["reference"],
                                    "jitter_dtc_bound_ps": bound.jitter_ps["dtc"]}
    for name, value in (figures | sources.notes).items():
        if np.ndim(value) == 0:
            print(f"{name} = {float(value):.6g}")
    plot(Path(setting["dir"]) / "noise.png", estimate)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SimulationError as error:
        sys.exit(str(error))
