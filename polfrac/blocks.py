import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from polfrac import measure, pfdcp
from polfrac.model import BANDS, DTC_CODES, PUMP_CODES, Blocks
from polfrac.raw import read_raw

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
# full regulator load: oscillator, CML cells and converters, output buffer
REGULATOR_LOAD_A = 16.5e-3
REGULATOR_ENABLE_S = 0.2e-6
# the pump's reference where the regulator's own is not measured
PUMP_REFERENCE_A = 20e-6
REGULATOR_STOP_S = 20e-6
# cells 1 and 2 read p in the last input periods before the divider's edge (divider subcircuit)
MODULUS_WINDOW_S = 1e-9
DIVIDER_LATENCY = 1
DIVIDER_A = 6.4e-3
STEP_PS = 4.0
# the 40th crossing came by 10.04 ns at ss_hot, the slowest corner; a later one fails the run
VCO_STOP_S = 10.5e-9

VCO_BANDS = (0, 5, 10, 15)
VCO_VCTRL = (0.3, 0.45, 0.65, 0.85)
TABLE_VCTRL = np.linspace(0.25, 0.9, 14)
PUMP_VCTRL = (0.3, 0.45, 0.575, 0.7, 0.85)
# the curve keeps the detector bench's grid, which reaches past the hold's onset at every corner
CURVE_PS = np.array(pfdcp.CURVE_PS, dtype=float)
# Within 16 ps of zero each point of the curve follows one 0.5 ps below it, as the loop's slowly changing
# errors in lock do: a point after a larger step finds more of the last pulse in the pump's inner nodes
# (0.36 fC more at -12 ps after -20 ps than after -12.5 ps).
INNER_PS = CURVE_PS[np.abs(CURVE_PS) < 16]
SWEEP_PS = np.union1d(CURVE_PS, INNER_PS - 0.5)
CURVE_SLOTS = np.flatnonzero(np.isin(SWEEP_PS, CURVE_PS))
# the sign's threshold: those points read as a slow rising ramp, in 0.5 ps steps within 5.5 ps of zero and
# steps of 0.5 to 3.5 ps out to 12 ps; beyond 12 ps either way the bench fails
THRESHOLD_PS = SWEEP_PS[(SWEEP_PS >= INNER_PS[0] - 0.5) & (SWEEP_PS <= INNER_PS[-1])]
RAMP_FIRST = int(np.flatnonzero(SWEEP_PS == THRESHOLD_PS[0])[0])
# a settling cycle at zero phase ahead of the sweep, so the pump's inner nodes start from a pulse
SETTLING_CYCLES = 2
# The model bench's curve takes a 10 ps maximum step. Its points lay within 0.1 fC of a 5 ps run on the same
# grid at ss_hot; a 50 ps step with trtol 1 moved them by up to 1.7 fC there and the detector's gain near
# zero by 12%. Its edges read up to 0.14 ps off by linear interpolation, so the phase axis is the applied
# phase plus the pulse cells' median skew.
CHARGE_STEP_S = 10e-12
CHARGE_TRTOL = None
CURVE_START_S = 1e-9
# half a reference period a phase step: a pulse pair and its tails are over within 1.5 ns
CURVE_PERIOD_S = PERIOD / 2
# the sign is read this long before the next pair, well after the last reset
SIGN_READ_S = 0.2e-9
# Offset trim, in the pump deck after the pump's own points: codes beside code 0 at the hold centre, the
# range's ends at the pump's output ends. In the charge deck its many units doubled the transient's time
# and stopped it with a time step too small.
TRIM_CELL = "cp_trim"
TRIM_BITS = pfdcp.TRIM_BITS
TRIM_TOP = pfdcp.TRIM_TOP
TRIM_STEP_CODES = (1, -1, TRIM_TOP, -TRIM_TOP)
TRIM_END_CODES = (TRIM_TOP, -TRIM_TOP)
TRIM_END_V = (0.30, 0.85)
TRIM_VCP = 0.575
# rising order, as the residue ramps in the loop: the switched plates keep a little of the last code
DTC_CODES_MEASURED = (0, 1, 2, 4, 8, 16, 32, 64, 127, 128, 255, 256, 341, 511, 512, 682, 767, 896, 1023)
DTC_PERIOD_S = 3.2e-9
# high time as in the dtc bench; a high time of one oscillator period, as div has, loses the edge at long codes
DTC_HIGH_S = 1.2e-9
FILTER_HZ = (1e3, 1e5, 1e6, 1e7, 1e8)
# The reset event's window: one slot a reference period, ref rising at its start and falling half a period
# in, the divider falling the phase after that. Each side runs from inside outward after two slots at zero,
# since beyond the window the leading latch is never reset and stays set until a pair at zero clears it.
EVENT_CELL = "event_latch"
EVENT_PS = np.arange(250, 1001, 50, dtype=float)
EVENT_SETTLING = 2
EVENT_START_S = 1e-9
EVENT_STEP_S = 50e-12
# the logic's input buffer and its wire, as make flow's routed design gives them
EVENT_LOAD_F = 10e-15
# a slot whose pulse cells' skew lies further than this from its applied phase is a garbled run
EVENT_SKEW_S = 100e-12
# the latch's output is read as decided outside this share of vdd about the middle
EVENT_UNDECIDED = (0.2, 0.8)


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("corner", "dir", "header", "netlist", "vdd", "vddh")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def ngspice(folder, name, text, minutes=10):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    started = child_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran out of time on {name}") from None
    print(f"deck {name}: {child_seconds() - started:.1f} s of CPU", flush=True)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|run simulation\(s\) aborted", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {name}; see {Path(folder) / (name + '.log')}")
    return done.stdout


def printed(output, name):
    """The value of a 'name = number' line; a missing or unreadable one is an error."""
    found = measure.printed_values(output, name)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} values printed, one expected")
    return found[0]


def includes(settings):
    return f".include {settings['header']}\n.include {settings['netlist']}"


def vco_deck(settings, band, vctrl):
    """Oscillator at one band and a held vctrl, loaded as in the loop: regulator, output buffer, divider input, wire."""
    vdd = float(settings["vdd"])
    levels = "\n".join(f"vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(3, -1, -1))
    return f"""* oscillator at band {band}, vctrl {vctrl}
{includes(settings)}
vvddh vddh 0 {settings['vddh']}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xldo en iref vreg vddh 0 ldo
viref iref 0 0.5
vtune vctrl 0 {vctrl}
{levels}
xvco vctrl b3 b2 b1 b0 tankp tankn vreg 0 vco
xoutbuf tankp tankn outp outn vreg 0 outbuf
cloadp outp 0 250f
cloadn outn 0 250f
rdivider vreg 0 {2.5 / DIVIDER_A:.1f}
cdividerp tankp 0 3f
cdividern tankn 0 3f
cwiretankp tankp 0 40f
cwiretankn tankn 0 40f
.option method=trap
.tran {STEP_PS}p {VCO_STOP_S * 1e9:g}n 0 {STEP_PS}p
.meas tran first when v(tankp)=v(tankn) rise=20
.meas tran last when v(tankp)=v(tankn) rise=40
.end
"""


def band_table(points):
    """The 16-band table from a few measured (band, vctrl, hz) points.

    The bank and the varactor both sit across the tank, so 1/f^2 is mostly a sum of a part that follows
    the band code and a part that follows vctrl, each a low-order polynomial; a cross term takes the
    swing's change with band.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or not np.all(np.isfinite(points)) or np.any(points[:, 2] <= 0):
        raise BenchError("band table points are (band, vctrl, hz) with a positive frequency")
    bands, vctrl, hz = points.T
    if np.unique(bands).size < 3 or np.unique(vctrl).size < 3:
        raise BenchError("the band table needs three bands and three vctrl points at least")
    centre = 0.575

    def terms(band, volts):
        columns = [np.ones_like(band), band, band ** 2, band * (volts - centre)]
        return columns + [(volts - centre) ** power for power in range(1, min(4, np.unique(vctrl).size))]

    basis = np.stack(terms(bands, vctrl), axis=1)
    target = 1 / hz ** 2
    weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
    fitted = 1 / np.sqrt(basis @ weights)
    worst = np.max(np.abs(fitted / hz - 1))
    if worst > 2e-3:
        raise BenchError(f"the band fit misses a measured point by {worst * 100:.2f}%")
    grid_band, grid_vctrl = np.meshgrid(np.arange(BANDS, dtype=float), TABLE_VCTRL, indexing="ij")
    table = 1 / np.sqrt(np.tensordot(np.stack(terms(grid_band, grid_vctrl), axis=-1), weights, axes=1))
    return TABLE_VCTRL.copy(), table, worst


def measure_vco(settings, folder):
    points = []
    for band in VCO_BANDS:
        for vctrl in VCO_VCTRL:
            output = ngspice(folder, f"vco_b{band}_{vctrl:.3f}", vco_deck(settings, band, vctrl))
            points.append((band, vctrl, 20 / (printed(output, "last") - printed(output, "first"))))
    vctrl, table, worst = band_table(points)
    return {"vco_vctrl": vctrl, "vco_hz": table}, {"vco_points": points, "vco_fit_error": worst}


def curve_sources(vdd, phases):
    """Reference and divider through 50 ohm, 50 ps edges, one falling edge each a period; the divider's moved by the phase."""
    edge = 50e-12
    reference, divided = [f"0 {vdd}"], [f"0 {vdd}"]
    for index, phase in enumerate(phases):
        base = CURVE_START_S + index * CURVE_PERIOD_S
        for points, shift in ((reference, 0.0), (divided, phase)):
            fall = base + shift
            rise = fall + CURVE_PERIOD_S / 2
            points.append(f"{fall:.6e} {vdd} {fall + edge:.6e} 0 {rise:.6e} 0 {rise + edge:.6e} {vdd}")
    return reference, divided


def trim_bits(code):
    """The trim word's bits, the sign bit first, as two's complement."""
    if not -(1 << TRIM_BITS - 1) <= code < 1 << TRIM_BITS - 1:
        raise ValueError(f"trim code {code} does not fit {TRIM_BITS} bits")
    word = code & ((1 << TRIM_BITS) - 1)
    return [word >> bit & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def trim_name(vcp, code):
    return f"trim_{vcp * 1000:.0f}mv_{'p' if code >= 0 else 'm'}{abs(code)}"


def trim_points(centre=TRIM_VCP):
    """(vcp, code) of each operating point: code 0 at each vcp, then the steps."""
    points = []
    for vcp in (centre, *TRIM_END_V):
        codes = TRIM_STEP_CODES if vcp == centre else TRIM_END_CODES
        points += [(vcp, 0)] + [(vcp, code) for code in codes]
    return points


def detector_inputs(settings, vdd, reference, divided):
    """Models and cells, the supply, and the reference and divider through 50 ohm into the pulse cells."""
    return f"""{includes(settings)}
vsupply vdd 0 {vdd}
vref refsrc 0 pwl({' '.join(reference)})
vdiv divsrc 0 pwl({' '.join(divided)})
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse"""


def charge_deck(settings, phases, hold_v, step_s=5e-12, trtol=None, reference_a=PUMP_REFERENCE_A):
    vdd = float(settings["vdd"])
    options = "" if trtol is None else f" trtol={trtol}"
    reference, divided = curve_sources(vdd, phases)
    stop = CURVE_START_S + len(phases) * CURVE_PERIOD_S
    return f"""* detector and pump charge against phase, vcp held
{detector_inputs(settings, vdd, reference, divided)}
iref 0 iref {reference_a:.6e}
xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
csign sign 0 5f
* The reset event's latch is left off rst: beside it on its own 50 ohm from the source, a run at tt gave the
* same sign threshold and charge at zero within 0.001 ps and 0.001 fC, in 30% more time.
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xlf vcp vctrl 0 lf
* an ohm between vcp and its source: with none the run stopped with a time step too small at 191 ns at
* ff_cold, a pair of 6 ps on the ramp
rhold vcp held 1
vhold held 0 {hold_v}
.ic v(up)=0 v(dn)=0
.option method=trap{options}
.control
set filetype=binary
tran 1p {stop:.6e} 0 {step_s * 1e12:g}p
write charge.raw v(refp) v(divp) v(up) v(dn) v(sign) i(vhold)
.endc
.end
"""


def charge_curve(vectors, phases, vdd, leakage):
    """Charge into the filter a period, its 150 MHz part, and the up output's width at zero phase."""
    time, current = vectors["time"], vectors["i(vhold)"]
    reference = measure.crossings(time, vectors["v(refp)"], vdd / 2, "fall")
    divided = measure.crossings(time, vectors["v(divp)"], vdd / 2, "fall")
    if reference.size != len(phases) or divided.size != len(phases):
        raise BenchError(f"{reference.size} reference and {divided.size} divider edges at the detector, {len(phases)} expected")
    charges, fundamentals = [], []
    omega = 2 * np.pi * REFERENCE_HZ
    for index, edge in enumerate(reference):
        start, stop = edge - 0.8e-9, edge + CURVE_PERIOD_S - 0.8e-9
        inside = (time >= start) & (time <= stop)
        t, i = time[inside], current[inside] - leakage
        charges.append(np.trapezoid(i, t))
        fundamentals.append(np.trapezoid(i * np.exp(-1j * omega * (t - edge)), t))
    up = vectors["v(up)"]
    zero = int(np.argmin(np.abs(np.asarray(phases)[SETTLING_CYCLES:]))) + SETTLING_CYCLES
    window = (time >= reference[zero] - 0.5e-9) & (time <= reference[zero] + 2e-9)
    rising = measure.crossings(time[window], up[window], vdd / 2, "rise")
    falling = measure.crossings(time[window], up[window], vdd / 2, "fall")
    width = float(falling[0] - rising[0]) if rising.size and falling.size and falling[0] > rising[0] else 0.0
    skew = divided - reference
    return np.array(charges), np.array(fundamentals), width, skew


def sweep_points(low, high, step):
    """Values of an ngspice dc sweep from low to high in equal steps."""
    count = int(round((high - low) / step)) + 1
    if count < 2 or abs(low + (count - 1) * step - high) > 1e-9:
        raise ValueError(f"a sweep from {low} to {high} in steps of {step} does not end on its last point")
    return [low + index * step for index in range(count)]


def sweep_readings(values, wanted, reading, check):
    """Echo lines that print reading at each wanted value of the last sweep, with the swept node's value beside it.

    wanted maps a value to the printed name; the swept node is printed as name_at, which the reader checks."""
    lines = []
    for value, name in wanted.items():
        index = min(range(len(values)), key=lambda number: abs(values[number] - value))
        if abs(values[index] - value) > 1e-9:
            raise ValueError(f"{value} is not a point of the sweep")
        lines += [f"let x = {reading}[{index}]", f'echo "{name} = $&x"', f"let x = {check}[{index}]", f'echo "{name}_at = $&x"']
    return lines


# the pump's vcp points lie on a sweep of 25 mV steps, the trim's on one of 137.5 mV
PUMP_SWEEP = (PUMP_VCTRL[0], PUMP_VCTRL[-1], 0.025)
TRIM_SWEEP = (TRIM_END_V[0], TRIM_END_V[-1], 0.1375)


def pump_control(vdd, centre=TRIM_VCP):
    """The pump deck's analyses: dc sweeps of vcp for each output state and trim code, and the pump codes.

    Each operating point from scratch costs this pump about a second of source stepping, while a point of a
    sweep starts from the last one; so the 28 points of vcp and trim take 8 sweeps.
    """
    lines = ["alter vup dc=0", "alter vdn dc=0"]
    pump = sweep_points(*PUMP_SWEEP)
    for name, up, down in (("off", 0, 0), ("up", vdd, 0), ("dn", 0, vdd)):
        lines += [f"alter vup dc={up}", f"alter vdn dc={down}", f"dc vvcp {PUMP_SWEEP[0]} {PUMP_SWEEP[1]} {PUMP_SWEEP[2]}"]
        lines += sweep_readings(pump, {vcp: f"{name}_{vcp:.3f}" for vcp in PUMP_VCTRL}, "i(vvcp)", "v(vcp)")
    lines += ["alter vup dc=0", "alter vdn dc=0", f"alter vvcp dc={centre}"]
    # a sweep of two code bits falls back to source stepping at each point, so the codes stay single points
    for code in range(PUMP_CODES):
        lines += [f"alter vi{bit} dc={vdd * (code >> bit & 1)}" for bit in range(4)]
        lines += [f"alter vup dc={vdd}", "op", "let x = i(vvcp)", f'echo "code_up_{code} = $&x"']
        lines += ["alter vup dc=0", f"alter vdn dc={vdd}", "op", "let x = i(vvcp)", f'echo "code_dn_{code} = $&x"', "alter vdn dc=0"]
    lines += ["alter vup dc=0", "alter vdn dc=0"]
    # the trim at pump code 8 with both outputs off
    lines += [f"alter vi{bit} dc={vdd * (8 >> bit & 1)}" for bit in range(4)]
    trim = sweep_points(*TRIM_SWEEP)
    points = trim_points(centre)
    for code in dict.fromkeys(code for _, code in points):
        lines += [f"alter vtrim{TRIM_BITS - 1 - index} dc={vdd * bit}" for index, bit in enumerate(trim_bits(code))]
        lines.append(f"dc vvcp {TRIM_SWEEP[0]} {TRIM_SWEEP[1]} {TRIM_SWEEP[2]}")
        lines += sweep_readings(trim, {vcp: trim_name(vcp, each) for vcp, each in points if each == code}, "i(vvcp)", "v(vcp)")
    lines += [f"alter vtrim{bit} dc=0" for bit in range(TRIM_BITS)]
    return "\n".join(lines)


def pump_deck(settings, reference_a=PUMP_REFERENCE_A):
    """DC currents against vcp for up, down and neither, each pump code and the trim's codes at pump code 8."""
    vdd = float(settings["vdd"])
    trim_sources = "\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS - 1, -1, -1))
    trim_ports = " ".join(f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    return f"""* pump DC currents
{includes(settings)}
vsupply vdd 0 {vdd}
iref 0 iref {reference_a:.6e}
vup up 0 0
vdn dn 0 0
vi3 i3 0 {vdd}
vi2 i2 0 0
vi1 i1 0 0
vi0 i0 0 0
xcp up dn iref i3 i2 i1 i0 0 0 0 vcp vdd 0 cp
{trim_sources}
xtrim iref i3 i2 i1 i0 {trim_ports} vcp vdd 0 {TRIM_CELL}
vvcp vcp 0 0.575
* The first point of each sweep starts from scratch, and with the pump's replica loop direct Newton and
* gmin stepping fail at the cold corner before source stepping succeeds; going straight to source
* stepping gives the same points in a fifth of the time.
.option gminsteps=0 noopiter
.control
{pump_control(vdd)}
.endc
.end
"""


def hold_deck(settings, reference_a=PUMP_REFERENCE_A):
    """The hold levels of a second pump and the hold's output resistance, apart from the pump deck: its
    devices would double the cost of each of that deck's iterations."""
    vdd = float(settings["vdd"])
    return f"""* pump hold levels
{includes(settings)}
vsupply vdd 0 {vdd}
iref2 0 iref2 {reference_a:.6e}
vhsel1 hs1 0 0
vhsel0 hs0 0 0
xhold 0 0 iref2 vdd 0 0 0 vdd hs1 hs0 vhcp vdd 0 cp
xlf vhcp vhctrl 0 lf
itest 0 vhcp 0
* straight to source stepping, as in the pump deck
.option gminsteps=0 noopiter
.control
foreach setting 0 1 2
  if $setting = 1
    alter vhsel0 dc={vdd}
  end
  if $setting = 2
    alter vhsel0 dc=0
    alter vhsel1 dc={vdd}
  end
  op
  let x = v(vhcp)
  echo "hold_$setting = $&x"
end
alter vhsel1 dc=0
alter itest dc=1u
op
let x = v(vhcp)
echo "hold_loaded = $&x"
.endc
.end
"""


def sweep_check(output, names, values):
    """The swept node's value beside each reading must be the point it names."""
    for name, value in zip(names, values):
        at = printed(output, f"{name}_at")
        if abs(at - value) > 1e-6:
            raise BenchError(f"{name} was read at {at:.6f} V, not {value:.6f} V")


def measure_pump(settings, folder, extra=None, reference_a=PUMP_REFERENCE_A):
    """The pump's and trim's figures as Blocks fields; the trim's single steps and ends go into extra where given."""
    if not has_cell(settings, TRIM_CELL):
        raise BenchError(f"the netlist has no {TRIM_CELL}, whose current a code the model needs")
    output = ngspice(folder, "pump", pump_deck(settings, reference_a))
    checked = [(f"{name}_{vcp:.3f}", vcp) for name in ("off", "up", "dn") for vcp in PUMP_VCTRL]
    checked += [(trim_name(vcp, code), vcp) for vcp, code in trim_points()]
    sweep_check(output, *zip(*checked))
    values = {}
    off = np.array([printed(output, f"off_{vcp:.3f}") for vcp in PUMP_VCTRL])
    up = np.array([printed(output, f"up_{vcp:.3f}") for vcp in PUMP_VCTRL]) - off
    down = off - np.array([printed(output, f"dn_{vcp:.3f}") for vcp in PUMP_VCTRL])
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("the pump's up or down current has the wrong sign")
    # a source's current flows into its positive node: current out of the pump into vcp reads positive
    centre = PUMP_VCTRL.index(0.575)
    codes_up = np.array([printed(output, f"code_up_{code}") for code in range(PUMP_CODES)]) - off[centre]
    codes_dn = off[centre] - np.array([printed(output, f"code_dn_{code}") for code in range(PUMP_CODES)])
    scale = (codes_up + codes_dn) / (codes_up[8] + codes_dn[8])
    if np.any(np.diff(scale) <= 0):
        raise BenchError("the pump current does not rise with its code")
    held = ngspice(folder, "hold", hold_deck(settings, reference_a))
    holds = [printed(held, f"hold_{setting}") for setting in range(3)]
    loaded = printed(held, "hold_loaded")
    values |= {
        "pump_vctrl_v": np.array(PUMP_VCTRL), "pump_up_a": up, "pump_dn_a": down, "leakage_a": off,
        "icp_up_a": float(up[centre]), "icp_dn_a": float(down[centre]), "pump_scale": scale,
        "hold_mid_v": holds[0], "hold_low_v": holds[1], "hold_high_v": holds[2],
        "hold_r_ohm": (loaded - holds[0]) / 1e-6,
    }
    step, singles, ends = trim_step(output)
    values["trim_step_a"] = step
    if extra is not None:
        extra |= {"trim_singles_a": singles, "trim_ends_a": ends}
    return values


def sign_levels(vectors, phases, first):
    """The sign's level read before each pair from slot first on, after the pair of that slot."""
    time = vectors["time"]
    reference = measure.crossings(time, vectors["v(refp)"], float(np.max(vectors["v(refp)"])) / 2, "fall")
    if reference.size != len(phases):
        raise BenchError(f"{reference.size} reference edges at the detector, {len(phases)} expected")
    moments = reference[first:] + CURVE_PERIOD_S - SIGN_READ_S
    if moments[-1] > time[-1]:
        raise BenchError("the last sign reading lies past the run's end")
    return np.interp(moments, time, vectors["v(sign)"])


def ramp_threshold(phases, levels, vdd):
    """Phase at which the sign turns high on a rising ramp, midway between the steps about it, and that step.

    The sign read after each step counts the steps below the threshold, so a step that a metastable decision
    gets wrong moves the figure by one step, not to the ramp's end. Steps may be uneven."""
    phases, levels = np.asarray(phases, dtype=float), np.asarray(levels, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or phases.shape != levels.shape:
        raise BenchError(f"sign threshold: {phases.size} ramp steps and {levels.size} sign readings")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(levels))) or np.any(np.diff(phases) <= 0):
        raise BenchError("sign threshold: the ramp's phases must rise and the readings be numbers")
    high = levels > vdd / 2
    if high[0] or not high[-1]:
        raise BenchError(f"sign threshold: the ramp from {phases[0]:g} to {phases[-1]:g} does not cross the sign's threshold")
    low = int(np.count_nonzero(~high))
    return float((phases[low - 1] + phases[low]) / 2), float(phases[low] - phases[low - 1])


def skew_offset(phases_s, skew_s):
    """The pulse cells' skew less the applied phase, the median over the slots."""
    phases_s, skew_s = np.asarray(phases_s, dtype=float), np.asarray(skew_s, dtype=float)
    if phases_s.shape != skew_s.shape or phases_s.size == 0 or not np.all(np.isfinite(skew_s - phases_s)):
        raise BenchError(f"{phases_s.size} applied phases and {skew_s.size} measured skews")
    return float(np.median(skew_s - phases_s))


def sign_threshold(ramp_s, levels, vdd, offset_s=0.0):
    """The sign's threshold on the curve's phase axis and the ramp's step there, in seconds."""
    threshold, step = ramp_threshold(np.asarray(ramp_s, dtype=float) * 1e12, levels, vdd)
    return threshold * 1e-12 + offset_s, step * 1e-12


def trim_step(output, centre=TRIM_VCP):
    """Trim current a code at the held vcp from codes +-TRIM_TOP, and the checks of its single steps and sign.

    Returns the step in amperes at the centre vcp (positive when a positive code sources into vcp), the
    single steps at +1 and -1 there, and the step at each end vcp from its +-TRIM_TOP codes.
    """
    values = {(vcp, code): printed(output, trim_name(vcp, code)) for vcp, code in trim_points(centre)}
    zero = values[(centre, 0)]
    step = (values[(centre, TRIM_TOP)] - values[(centre, -TRIM_TOP)]) / (2 * TRIM_TOP)
    singles = (values[(centre, 1)] - zero, zero - values[(centre, -1)])
    if not step > 0:
        raise BenchError(f"the trim's current a code is {step * 1e9:.2f} nA: a positive code must source into vcp")
    for single in singles:
        if not 0.5 * step < single < 2 * step:
            raise BenchError(f"a single trim step of {single * 1e9:.2f} nA against {step * 1e9:.2f} nA a code over the range")
    ends = {}
    for vcp in sorted({vcp for vcp, _ in values if vcp != centre}):
        ends[vcp] = (values[(vcp, TRIM_TOP)] - values[(vcp, -TRIM_TOP)]) / (2 * TRIM_TOP)
        if not ends[vcp] > 0:
            raise BenchError(f"the trim's current a code at vcp {vcp:.3f} V is {ends[vcp] * 1e9:.2f} nA")
    return step, singles, ends


def has_cell(settings, name):
    """Whether the netlist defines a subcircuit."""
    text = Path(settings["netlist"]).read_text()
    return re.search(rf"(?mi)^\.subckt\s+{re.escape(name)}\s", text) is not None


def measure_charge(settings, folder, hold_v, leakage, extra=None, reference_a=PUMP_REFERENCE_A):
    vdd = float(settings["vdd"])
    phases = [0.0] * SETTLING_CYCLES + [float(value) * 1e-12 for value in SWEEP_PS]
    deck = charge_deck(settings, phases, hold_v, CHARGE_STEP_S, CHARGE_TRTOL, reference_a)
    ngspice(folder, "charge", deck, minutes=15)
    vectors = read_raw(Path(folder) / "charge.raw")
    charges, fundamentals, width, skew = charge_curve(vectors, phases, vdd, leakage)
    (Path(folder) / "charge.raw").unlink()
    sweep = SETTLING_CYCLES + CURVE_SLOTS
    applied = np.asarray(phases)[sweep]
    # phase at the detector is the pulse cells' output skew, which their own mismatch moves a little
    offset = skew_offset(applied, skew[sweep])
    ramp = slice(SETTLING_CYCLES + RAMP_FIRST, SETTLING_CYCLES + RAMP_FIRST + THRESHOLD_PS.size)
    levels = sign_levels(vectors, phases, ramp.start)[:THRESHOLD_PS.size]
    threshold, step = sign_threshold(np.asarray(phases[ramp]), levels, vdd, offset)
    values = {"charge_phase_s": applied + offset, "charge_c": charges[sweep], "on_time_s": width,
              "sign_threshold_s": threshold}
    if extra is not None:
        extra |= {"charge_fundamental_c": fundamentals[sweep], "sign_threshold_step_s": step, "skew_offset_s": offset}
    return values


def event_phases():
    """Applied phases of the window deck's slots: two at zero, the negative side outward, two at zero, the positive."""
    side = EVENT_PS * 1e-12
    zeros = [0.0] * EVENT_SETTLING
    return zeros + [-phase for phase in side] + zeros + [float(phase) for phase in side]


def event_sources(vdd, phases):
    """Reference and divider through 50 ohm, 50 ps edges: ref rises at each slot's start and falls half a period
    in, the divider falls the phase after that and rises a quarter period later."""
    edge = 50e-12
    reference, divided = [f"0 {vdd}"], [f"0 {vdd}"]
    for index, phase in enumerate(phases):
        fall = EVENT_START_S + index * PERIOD + PERIOD / 2
        rise = EVENT_START_S + (index + 1) * PERIOD
        reference.append(f"{fall:.6e} {vdd} {fall + edge:.6e} 0 {rise:.6e} 0 {rise + edge:.6e} {vdd}")
        fall += phase
        rise = fall + PERIOD / 4
        divided.append(f"{fall:.6e} {vdd} {fall + edge:.6e} 0 {rise:.6e} 0 {rise + edge:.6e} {vdd}")
    return reference, divided


def event_deck(settings, phases):
    """The detector's reset through the reset event's latch, read at each next rising edge of ref."""
    vdd = float(settings["vdd"])
    reference, divided = event_sources(vdd, phases)
    stop = EVENT_START_S + len(phases) * PERIOD + 1e-9
    return f"""* reset event window: the detector's reset against phase, through the event latch
{detector_inputs(settings, vdd, reference, divided)}
xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
csign sign 0 5f
* the pump's inputs as capacitors: the pump and filter in their place gave the same window at tt, schematic
cup up 0 20f
cdn dn 0 20f
xev rst refin event vdd 0 {EVENT_CELL}
cevent event 0 {EVENT_LOAD_F * 1e15:g}f
.ic v(up)=0 v(dn)=0
.option method=trap
.control
set filetype=binary
tran 1p {stop:.6e} 0 {EVENT_STEP_S * 1e12:g}p
write event.raw v(refin) v(refp) v(divp) v(event)
.endc
.end
"""


def event_reads(vectors, phases, vdd):
    """Each slot's phase at the detector, the pulse cells' skew divp - refp, and its event level at the next rising
    edge of ref."""
    time = vectors["time"]
    reference = measure.crossings(time, vectors["v(refp)"], vdd / 2, "fall")
    divided = measure.crossings(time, vectors["v(divp)"], vdd / 2, "fall")
    rises = measure.crossings(time, vectors["v(refin)"], vdd / 2, "rise")
    count = len(phases)
    if reference.size != count or divided.size != count:
        raise BenchError(f"{reference.size} reference and {divided.size} divider edges at the detector, {count} expected")
    skew = divided - reference
    off = np.abs(skew - np.asarray(phases, dtype=float))
    if np.any(off > EVENT_SKEW_S):
        raise BenchError(f"a slot's skew lies {np.max(off) * 1e12:.0f} ps from its applied phase")
    after = np.searchsorted(rises, reference, side="right")
    if np.any(after >= rises.size):
        raise BenchError("a slot has no rising edge of ref after its pair")
    reads = rises[after]
    if np.any(reads - reference > PERIOD) or reads[-1] > time[-1]:
        raise BenchError("a slot's rising edge of ref lies beyond a period after its pair or past the run")
    levels = np.interp(reads, time, vectors["v(event)"])
    low, high = EVENT_UNDECIDED
    undecided = (levels > low * vdd) & (levels < high * vdd)
    if not np.all(np.isfinite(levels)) or np.any(undecided):
        raise BenchError(f"the event latch reads undecided levels in {int(np.count_nonzero(undecided))} slots")
    return skew, levels


def event_window(phases_s, hits):
    """Low and high ends of the reset event's window from slots swept outward on each side of zero.

    Each end lies midway between its side's outermost hit and innermost miss. A side must open with a hit and
    reach a miss, with no hit beyond its first miss."""
    phases_s, hits = np.asarray(phases_s, dtype=float), np.asarray(hits)
    if phases_s.ndim != 1 or phases_s.shape != hits.shape or not np.all(np.isfinite(phases_s)):
        raise BenchError(f"event window: {phases_s.size} phases and {hits.size} readings")
    if hits.dtype != bool or np.any(phases_s == 0):
        raise BenchError("event window: readings are hits or misses, and no phase lies on zero")
    ends = []
    for side in (-1, 1):
        inside = np.flatnonzero(np.sign(phases_s) == side)
        order = inside[np.argsort(np.abs(phases_s[inside]))]
        magnitudes, found = np.abs(phases_s[order]), hits[order]
        name = "negative" if side < 0 else "positive"
        if np.any(np.diff(magnitudes) <= 0):
            raise BenchError(f"event window: the {name} side repeats a phase")
        if order.size == 0 or not found[0]:
            raise BenchError(f"event window: the {name} side's first phase already misses, or there is none")
        misses = np.flatnonzero(~found)
        if misses.size == 0:
            raise BenchError(f"event window: the {name} side hits out to {magnitudes[-1] * 1e12:.0f} ps, with no miss")
        first = int(misses[0])
        if np.any(found[first:]):
            raise BenchError(f"event window: the {name} side hits again beyond its miss at {magnitudes[first] * 1e12:.0f} ps")
        ends.append(side * (magnitudes[first - 1] + magnitudes[first]) / 2)
    return float(ends[0]), float(ends[1])


def measure_event_window(settings, folder, extra=None):
    """The reset event's window on the charge curve's phase axis, from one transient of the detector and the latch."""
    if not has_cell(settings, EVENT_CELL):
        raise BenchError(f"the netlist has no {EVENT_CELL}, whose window the model's lock detection needs")
    vdd = float(settings["vdd"])
    phases = event_phases()
    ngspice(folder, "event_window", event_deck(settings, phases), minutes=10)
    vectors = read_raw(Path(folder) / "event.raw")
    skew, levels = event_reads(vectors, phases, vdd)
    (Path(folder) / "event.raw").unlink()
    swept = np.asarray(phases) != 0
    low, high = event_window(skew[swept], levels[swept] > vdd / 2)
    if extra is not None:
        extra |= {"event_skew_s": skew[swept], "event_hits": levels[swept] > vdd / 2}
    return {"event_window_s": np.array([low, high])}


def dtc_deck(settings, codes):
    vdd = float(settings["vdd"])
    edge = 50e-12
    clock = ["0 0"]
    bits = {bit: [f"0 {vdd * (codes[0] >> bit & 1)}"] for bit in range(10)}
    for index, code in enumerate(codes):
        base = 0.1e-9 + index * DTC_PERIOD_S
        fall = base + DTC_HIGH_S
        clock.append(f"{base:.6e} 0 {base + edge:.6e} {vdd} {fall:.6e} {vdd} {fall + edge:.6e} 0")
        if index + 1 < len(codes):
            # the next code settles while the input is low, before the rising edge that sets the plates
            change = fall + 1.2e-9
            for bit in range(10):
                bits[bit].append(f"{change:.6e} {vdd * (code >> bit & 1)} {change + edge:.6e} {vdd * (codes[index + 1] >> bit & 1)}")
    sources = "\n".join(f"vc{bit} s{bit} 0 pwl({' '.join(bits[bit])})\nrc{bit} s{bit} c{bit} 50" for bit in range(10))
    stop = 0.1e-9 + len(codes) * DTC_PERIOD_S
    return f"""* dtc delay at several codes
{includes(settings)}
vsupply vdd 0 {vdd}
vclock clock 0 pwl({' '.join(clock)})
rclock clock in 50
{sources}
xdtc in {' '.join(f'c{bit}' for bit in range(9, -1, -1))} out vdd 0 dtc
xpulse out pulsed vdd 0 pulse
.option method=trap
.control
set filetype=binary
tran 1p {stop:.6e} 0 5p
write dtc.raw v(in) v(out)
.endc
.end
"""


def dtc_table(codes, delays):
    """Delay at every code: the sum of each bit's own step, plus the measured interaction at codes of several bits."""
    codes, delays = np.asarray(codes, dtype=int), np.asarray(delays, dtype=float)
    known = dict(zip(codes.tolist(), delays.tolist()))
    missing = [code for code in [0, *(1 << bit for bit in range(10))] if code not in known]
    if missing:
        raise BenchError(f"the DTC curve lacks codes {missing}")
    steps = np.array([known[1 << bit] - known[0] for bit in range(10)])
    every = np.arange(DTC_CODES)
    bits = (every[:, None] >> np.arange(10)[None, :]) & 1
    table = known[0] + bits @ steps
    # the interaction is taken as zero at each bit alone, where the table is exact
    anchors = sorted(known)
    residue = [known[code] - table[code] for code in anchors]
    table = table + np.interp(every, anchors, residue)
    if np.any(np.diff(table) < -0.5 * np.mean(np.diff(table))):
        raise BenchError("the DTC curve is not monotonic")
    return every, table


def measure_dtc(settings, folder):
    vdd = float(settings["vdd"])
    # the first period starts from the operating point's plates and is not used
    codes = [0, *DTC_CODES_MEASURED]
    ngspice(folder, "dtc", dtc_deck(settings, codes), minutes=15)
    vectors = read_raw(Path(folder) / "dtc.raw")
    inputs = measure.crossings(vectors["time"], vectors["v(in)"], vdd / 2, "fall")
    outputs = measure.crossings(vectors["time"], vectors["v(out)"], vdd / 2, "fall")
    if inputs.size != len(codes) or outputs.size != len(codes):
        raise BenchError(f"{inputs.size} input and {outputs.size} output edges, {len(codes)} expected")
    codes, delays = codes[1:], (outputs - inputs)[1:]
    every, table = dtc_table(codes, delays)
    (Path(folder) / "dtc.raw").unlink()
    return {"dtc_code": every, "dtc_delay_s": table}, {"dtc_measured": dict(zip(codes, delays.tolist()))}


def filter_deck(settings):
    lines = []
    for hz in FILTER_HZ:
        lines += [f"ac lin 1 {hz:g} {hz:g}"]
        for name, vector in (("i", "i(vsource)"), ("z", "v(xlf.z)"), ("c", "v(vctrl)")):
            lines += [f"let x = real({vector})", f'echo "{name}_re_{hz:g} = $&x"',
                      f"let x = imag({vector})", f'echo "{name}_im_{hz:g} = $&x"']
    return f"""* loop filter at the corner
{includes(settings)}
vsource vcp 0 dc 0.575 ac 1
xlf vcp vctrl 0 lf
.control
{chr(10).join(lines)}
.endc
.end
"""


def filter_values(table):
    """R, C1, C2, R3, C3 from the filter's response to 1 V at vcp, at several frequencies.

    The source's current is jw(C2 + C1 v_z + C3 v_ctrl), linear in the capacitors, and the voltages
    across the resistors give R C1 and R3 C3.
    """
    rows, target, first, third = [], [], [], []
    for hz, current, z, vctrl in table:
        omega = 2 * np.pi * hz
        # ngspice gives the current into the source's positive node, so the filter draws minus that
        draw = -current
        rows += [[(1j * omega * z).real, (1j * omega).real, (1j * omega * vctrl).real],
                 [(1j * omega * z).imag, (1j * omega).imag, (1j * omega * vctrl).imag]]
        target += [draw.real, draw.imag]
        first.append(((1 - z) / (1j * omega * z)))
        third.append(((1 - vctrl) / (1j * omega * vctrl)))
    (c1, c2, c3), *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    r1c1 = float(np.median(np.real(first)))
    r3c3 = float(np.median(np.real(third)))
    if min(c1, c2, c3, r1c1, r3c3) <= 0:
        raise BenchError("the loop filter fit gave a value that is not positive")
    return {"r_ohm": r1c1 / c1, "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": r3c3 / c3, "c3_f": float(c3)}


def measure_filter(settings, folder):
    output = ngspice(folder, "filter", filter_deck(settings))
    table = []
    for hz in FILTER_HZ:
        table.append((hz, *(complex(printed(output, f"{name}_re_{hz:g}"), printed(output, f"{name}_im_{hz:g}")) for name in "izc")))
    return filter_values(table)


def regulator_deck(settings):
    """The regulator from its enable, the rail already up, at full load and with the pump's reference input, whose
    current is read at the end."""
    vdd = float(settings["vdd"])
    return f"""* regulator start-up from its enable
{includes(settings)}
vvddh vddh 0 {settings['vddh']}
ven en 0 pwl(0 0 {REGULATOR_ENABLE_S:.6e} 0 {REGULATOR_ENABLE_S + 50e-12:.6e} {vdd})
xldo en iref vreg vddh 0 ldo
vreference iref reference 0
xreference reference reference 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
rload vreg 0 {2.5 / REGULATOR_LOAD_A:.2f}
.option method=trap
.control
tran 5n {REGULATOR_STOP_S:.6e} 0 5n
let final = v(vreg)[length(v(vreg)) - 1]
echo "final = $&final"
let current = i(vreference)[length(v(vreg)) - 1]
echo "reference = $&current"
meas tran ready when v(vreg)=0.99*final rise=1
.endc
.end
"""


def measure_regulator(settings, folder, extra=None):
    """Start-up of the regulator: from its enable to 99% of vreg's final value; the pump's reference current at
    the end goes into extra where given."""
    output = ngspice(folder, "regulator", regulator_deck(settings))
    final, ready = printed(output, "final"), printed(output, "ready")
    if not 2.0 < final < 3.0 or not REGULATOR_ENABLE_S < ready < REGULATOR_STOP_S:
        raise BenchError(f"the regulator reached {final:.3f} V, 99% of it at {ready * 1e6:.2f} us")
    # the source's current flows into its positive node, so the current out of the regulator reads positive
    current = printed(output, "reference")
    if not 0.5 * PUMP_REFERENCE_A < current < 2 * PUMP_REFERENCE_A:
        raise BenchError(f"the regulator's pump reference gives {current * 1e6:.2f} uA")
    if extra is not None:
        extra["pump_reference_a"] = current
    return {"regulator_start_s": ready - REGULATOR_ENABLE_S}


def measure_all(settings, folder):
    """Every block at the corner; returns the Blocks and the bench's own extra figures."""
    values = {"corner": settings["corner"], "reference_hz": REFERENCE_HZ, "divider_latency": DIVIDER_LATENCY,
              "modulus_window_s": MODULUS_WINDOW_S}
    extra = {}
    # the pump runs from the regulator's reference current, which sets the loop's bandwidth
    values |= measure_regulator(settings, folder, extra)
    reference = extra["pump_reference_a"]
    values |= measure_filter(settings, folder)
    values |= measure_pump(settings, folder, extra, reference)
    centre = PUMP_VCTRL.index(0.575)
    values |= measure_charge(settings, folder, values["hold_mid_v"], values["leakage_a"][centre], extra, reference)
    values |= measure_event_window(settings, folder, extra)
    dtc, more = measure_dtc(settings, folder)
    values |= dtc
    extra |= more
    vco, more = measure_vco(settings, folder)
    values |= vco
    extra |= more
    return Blocks(**values), extra
