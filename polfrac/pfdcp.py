import os
import re
import sys
from pathlib import Path

import numpy as np

from polfrac import measure
from polfrac.raw import read_raw

PERIOD = 1 / 150e6
EDGE_S = 50e-12
START_S = 1e-9
# a phase step each 2.5 ns: a pulse pair and the pump's tails are over within 1.5 ns
SLOT_S = 2.5e-9
# inputs low this long after each falling edge, so that a full-period step still leaves them high between edges
LOW_S = 1e-9
SETTLING = (0.0, 0.0)
# the trim word, two's complement with trim7 its sign bit; tied to 0 where the trim only loads vcp
TRIM_BITS = 8
TRIM_TOP = (1 << TRIM_BITS - 1) - 1
TRIM_PORTS = tuple(f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
TRIM_IDLE = " ".join("0" * TRIM_BITS)
# the onset lies between 100 and 250 ps over the corners, so the grid is denser there
CURVE_PS = (-300, -250, -220, -200, -180, -160, -140, -120, -100, -70, -50, -30, -20, -12, -8, -6,
            *np.arange(-5, 5.25, 0.5).tolist(),
            6, 8, 12, 20, 30, 50, 70, 100, 120, 140, 160, 180, 200, 220, 250, 300)
# each flips the sign of the last
SIGN_PS = (-0.5, 0.5, -2, 2, -10, 10, -25, 25, -50, 50)
# a full period of phase error; a zero-phase slot ahead of each clears a latch left set by the last
SWEEP_PS = tuple(p for p in range(-3250, 3251, 250) if p != 0)
# each point's slot holds its two edges, the earlier this far in and the later this far from the end; the
# charge's window closes 0.9 ns after the later edge, and the inputs stay high 0.9 ns or more between edges
SWEEP_LEAD_S = 0.25e-9
SWEEP_TAIL_S = 1.5e-9
# the tail is judged from this far past the onset, where the held output's block is complete
TAIL_BEYOND_S = 20e-12
# the fine curve of the curve target
FINE_PS = (*range(-200, -30, 5), *np.arange(-30, 30.25, 0.5).tolist(), *range(35, 201, 5))
# the sign's slow rising ramp, which also stands for the curve's points within its span
RAMP_PS = tuple(np.arange(-10, 10.25, 0.5).tolist())
# the curve's points from this far above zero feed only the onset, the tail and the charge's sign, and run in a
# transient of their own at 20 ps steps; the rest run as before, at 5 ps steps, since with 5 ps steps a point's
# charge ripples by about 0.5 ps times Icp with the slots ahead of it, and fewer slots ahead of the ramp moved
# zero_jump_ps at ff_cold from 1.69 to 2.12 ps
FAR_PS = 30
FAR_STEP = "20p"
# the sweep needs only the charge's sign, 250 ps of charge or more; 100 ps steps moved it by 5% or less
SWEEP_STEP = "80p"
# the mismatch run: at each held vcp one transient whose divider phase is steered onto zero charge, slot by slot
MC_VCP = (0.30, 0.575, 0.85)
# the charge of a slot moves with the phase of the slots before it, so the zero is read from the last slots, which
# the steering brings close together; the first slot clears the latches that the operating point leaves, and its
# charge only aims the second
MC_SLOTS = 5
# the curve's slope at zero is 1.3 to 1.6 times the pump current of about 210 uA; it aims the second slot alone
MC_SLOPE_GUESS = 1.4 * 210e-6
MC_REACH_S = 60e-12
# with 15 ps steps a slot's charge ripples with its phase by up to about 2 ps times Icp at ff_cold, so the last
# slot steps over zero by the secant's distance again and by at least this, and the zero is read on the line
# fitted to the last MC_FIT slots, which lie no wider apart than MC_PAIR_S; a zero farther outside them than
# MC_OUTSIDE_S is an error
MC_CROSS_S = 2.5e-12
MC_FIT = 3
MC_PAIR_S = 8e-12
MC_OUTSIDE_S = 0.5e-12
MC_SLOT_S = 2.0e-9
MC_LEAD_S = 0.5e-9
# the charge left 1.2 ns after the edges is below 0.03 ps near zero
MC_TAIL_S = 1.2e-9
# the run starts from its operating point, so the first edge needs no settling ahead of it
MC_BEGIN_S = 0.0
# the drawn pair's short run: the dead zone alone, on a grid that resolves half a picosecond about zero
DEAD_ZONE_PS = (-10, -5, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 3, 5, 10)
# 20 ps steps moved the zero charge by up to 1.4 ps against 10 ps steps; 15 ps steps hold it to about 0.3 ps
MC_STEP = "15p"


class FigureError(RuntimeError):
    pass


def schedule(curve=CURVE_PS, sign=SIGN_PS, sweep=SWEEP_PS, ramp=(), settle=SETTLING, slot=SLOT_S, lead=0.8e-9, begin=START_S):
    """Slots of the one transient: (kind, reference edge, phase, slot start, slot end), phase in seconds.

    A ramp takes the place of the curve's points within its span, in the curve's rising order, so that
    the ramp's slots serve the curve too.
    """
    slots, start = [], begin
    if ramp:
        below = [p for p in curve if p < min(ramp)]
        above = [p for p in curve if p > max(ramp)]
        blocks = (("settle", settle), ("curve", below), ("ramp", ramp), ("curve", above), ("sign", sign))
    else:
        blocks = (("settle", settle), ("curve", curve), ("sign", sign))
    for kind, phases in blocks:
        for phase in phases:
            slots.append((kind, start + lead, phase * 1e-12, start, start + slot))
            start += slot
    for phase in sweep:
        slots.append(("clear", start + 0.8e-9, 0.0, start, start + SLOT_S))
        start += SLOT_S
        length = SWEEP_LEAD_S + abs(phase) * 1e-12 + SWEEP_TAIL_S
        slots.append(("sweep", start + SWEEP_LEAD_S + max(0.0, -phase * 1e-12), phase * 1e-12, start, start + length))
        start += length
    return slots


def edges(slots, moved, low=LOW_S):
    """Corners of one source's PWL after time zero, as (time, high) pairs, each falling edge held low for low."""
    corners = []
    for kind, edge, phase, start, stop in slots:
        fall = edge + (phase if moved else 0.0)
        rise = fall + low
        corners.append(((fall, True), (fall + EDGE_S, False), (rise, False), (rise + EDGE_S, True)))
    return corners


def sources(slots, low=LOW_S):
    """PWL points of the reference and divider sources, each falling edge held low for low."""
    lines = {}
    for name, moved in (("ref", False), ("div", True)):
        points = ["0 {vdd}"]
        for corners in edges(slots, moved, low):
            points.append(" ".join(f"{time * 1e9:.4f}n {'{vdd}' if high else 0}" for time, high in corners))
        lines[name] = points
    return lines


def deck_sources(slots, indent="+ ", low=LOW_S):
    """The two sources as deck lines."""
    text = []
    for name in ("ref", "div"):
        points = sources(slots, low)[name]
        text.append(f"v{name} {name}src 0 pwl(")
        text += [indent + point for point in points]
        text.append(indent + ")")
    return "\n".join(text)


def stop_time(slots):
    return slots[-1][4]


def printed(text, name):
    """The value of a 'name = number' line; a missing, repeated or unreadable one is an error."""
    found = measure.printed_values(text, name)
    if len(found) != 1:
        raise FigureError(f"{name}: {len(found)} values printed, one expected")
    return found[0]


def charges(time, current, slots, leakage):
    """Net charge into the filter in each slot's window, less the pump's standing leakage."""
    out = []
    for kind, edge, phase, start, stop in slots:
        first, last = min(edge, edge + phase), max(edge, edge + phase)
        if kind == "sweep":
            lo, hi = first - 0.05e-9, last + 0.9e-9
        else:
            lo, hi = start, stop
        inside = (time >= lo) & (time <= hi)
        if np.count_nonzero(inside) < 3:
            raise FigureError(f"no samples in the window at {phase * 1e12:g} ps")
        out.append(np.trapezoid(current[inside] - leakage, time[inside]))
    return np.array(out)


def peaks(time, wave, slots):
    """Highest value of a waveform within each slot."""
    out = []
    for kind, edge, phase, start, stop in slots:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise FigureError("a slot holds no samples")
        out.append(float(np.max(wave[inside])))
    return np.array(out)


def lagging_peaks(phases, up_peaks, dn_peaks):
    """Peak of the later output at each phase: dn where the divider is late (positive phase), up otherwise."""
    phases = np.asarray(phases, dtype=float)
    return np.where(phases > 0, dn_peaks, up_peaks)


def onset(phases, above):
    """Smallest phase error, either side, at which the lagging output's peak no longer reaches its switch's turn-on.

    above is the lagging peak less the turn-on at each point; the crossing is interpolated between the last point
    that still pulses and the first that does not. A side that pulses to the grid's end, or not at all, is an error."""
    phases, above = np.asarray(phases, dtype=float), np.asarray(above, dtype=float)
    if phases.shape != above.shape or phases.size < 4 or not np.all(np.diff(phases) > 0):
        raise FigureError("onset needs a rising phase grid with a peak at each point")
    sides = []
    for sign in (1, -1):
        keep = sign * phases > 0
        p, v = sign * phases[keep], above[keep]
        order = np.argsort(p)
        p, v = p[order], v[order]
        if p.size == 0:
            raise FigureError("onset needs points on both sides of zero")
        below = v < 0
        if below[0]:
            raise FigureError("the lagging output does not pulse at the smallest phase error")
        if not np.any(below):
            raise FigureError("the lagging output still pulses at the grid's end")
        k = int(np.argmax(below))
        sides.append(p[k - 1] + v[k - 1] / (v[k - 1] - v[k]) * (p[k] - p[k - 1]))
    return min(sides)


def tail_margin(phases, above, onset_s, beyond=TAIL_BEYOND_S):
    """Least margin of the held output's peak below turn-on, over the points at least beyond past the onset."""
    phases, above = np.asarray(phases, dtype=float), np.asarray(above, dtype=float)
    keep = np.abs(phases) >= onset_s + beyond
    if not (np.any(keep & (phases > 0)) and np.any(keep & (phases < 0))):
        raise FigureError("no grid point beyond the onset on one side")
    return float(np.min(-above[keep]))


def zero_jump(phases, charge, icp):
    """Net charge at +2 ps less that at -2 ps, over the pump current, less the 4 ps between them."""
    phases = np.asarray(phases, dtype=float)
    if icp <= 0:
        raise FigureError("the pump current must be positive")
    at = {}
    for target in (-2e-12, 2e-12):
        hit = np.nonzero(np.abs(phases - target) < 1e-15)[0]
        if hit.size != 1:
            raise FigureError(f"no single grid point at {target * 1e12:g} ps")
        at[target] = charge[hit[0]]
    return (at[2e-12] - at[-2e-12]) / icp - 4e-12


def dead_zone(phases, charge, icp):
    """Widest interval about zero whose ends differ in charge by less than half of icp times its width."""
    phases, charge = np.asarray(phases, dtype=float), np.asarray(charge, dtype=float)
    if icp <= 0:
        raise FigureError("the pump current must be positive")
    left = np.nonzero(phases <= 0)[0]
    right = np.nonzero(phases >= 0)[0]
    if left.size == 0 or right.size == 0:
        raise FigureError("the grid does not span zero")
    widest = 0.0
    for a in left:
        for b in right:
            width = phases[b] - phases[a]
            if width > 0 and abs(charge[b] - charge[a]) < 0.5 * icp * width:
                widest = max(widest, width)
    return widest


def sign_missed(time, sign, slots, vdd):
    """Steps whose sign the flip-flop did not follow, read just before the next slot; 1 means the reference led."""
    missed = 0
    for kind, edge, phase, start, stop in slots:
        if phase == 0:
            raise FigureError("a sign step of zero has no right answer")
        at = stop - 0.1e-9
        if at < time[0] or at > time[-1]:
            raise FigureError("a sign step lies outside the run")
        level = float(np.interp(at, time, sign))
        if (level > vdd / 2) != (phase > 0):
            missed += 1
    return missed


def ramp_threshold(time, sign, slots, vdd):
    """Phase at which the sign flips on the schedule's rising ramp, each step read just before the next slot."""
    ramp = [slot for slot in slots if slot[0] == "ramp"]
    if not ramp:
        raise FigureError("the schedule holds no ramp")
    levels = []
    for kind, edge, phase, start, stop in ramp:
        at = stop - 0.1e-9
        if at < time[0] or at > time[-1]:
            raise FigureError("a ramp step lies outside the run")
        levels.append(float(np.interp(at, time, sign)))
    return sign_threshold([slot[2] for slot in ramp], levels, vdd)


def sign_threshold(phases, levels, vdd):
    """Phase at which the sign turns from dn-first to up-first on a rising ramp of phase, in the phases' units.

    The sign read after each step counts the steps below the threshold, so a step that a metastable
    decision gets wrong moves the figure by one step, not to the ramp's end.
    """
    phases = np.asarray(phases, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if phases.size < 3 or phases.shape != levels.shape:
        raise FigureError(f"sign threshold: {phases.size} ramp steps and {levels.size} sign readings")
    steps = np.diff(phases)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.max(steps):
        raise FigureError("sign threshold: the ramp's phases must rise in equal steps")
    high = levels > vdd / 2
    if high[0] or not high[-1]:
        raise FigureError(f"sign threshold: the ramp from {phases[0]:g} to {phases[-1]:g} does not cross the sign's threshold")
    return float(phases[0] + (np.count_nonzero(~high) - 0.5) * steps[0])


def above_intervals(time, wave, level):
    """Intervals during which a waveform stands above level, from interpolated crossings."""
    rise = measure.crossings(time, wave, level, "rise")
    fall = measure.crossings(time, wave, level, "fall")
    if wave[0] > level:
        rise = np.concatenate([[time[0]], rise])
    if wave[-1] > level:
        fall = np.concatenate([fall, [time[-1]]])
    if rise.size != fall.size or np.any(fall < rise):
        raise FigureError("unpaired crossings")
    return list(zip(rise, fall))


def overlap(time, up, dn, turn_on_up, turn_on_dn, start, stop):
    """Time within the window for which both outputs stand above their switches' turn-on."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise FigureError("the overlap window holds no samples")
    t = time[inside]
    total = 0.0
    for a0, a1 in above_intervals(t, up[inside], turn_on_up):
        for b0, b1 in above_intervals(t, dn[inside], turn_on_dn):
            total += max(0.0, min(a1, b1) - max(a0, b0))
    return total


def zero_crossing(phases, charge):
    """Phase at which the net charge crosses zero, interpolated; one crossing expected."""
    phases, charge = np.asarray(phases, dtype=float), np.asarray(charge, dtype=float)
    change = np.nonzero(np.sign(charge[:-1]) != np.sign(charge[1:]))[0]
    if change.size != 1:
        raise FigureError(f"the charge crosses zero {change.size} times")
    k = change[0]
    return phases[k] - charge[k] * (phases[k + 1] - phases[k]) / (charge[k + 1] - charge[k])


def select(slots, values, kind):
    keep = [index for index, slot in enumerate(slots) if slot[0] == kind]
    return [slots[index] for index in keep], np.asarray(values)[keep]


DEVICES = """xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse
iref 0 iref 20u"""

UNDER_TEST = f"""xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
* sign drives one flip-flop input of the logic
csign sign 0 5f
* The reset event's latch is left off rst: on its own 50 ohm from the source, it moved no sample's zero-charge
* phase by more than 0.011 ps (pfdcp_mc, tt, samples 1 and 2), and it makes a charge run at tt 30% longer.
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xtr iref vdd 0 0 0 {TRIM_IDLE} vcp vdd 0 cp_trim
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0"""

PUMP_ALONE = f"""iref 0 iref 20u
xcp usw dsw iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
* the trim's own current passes vtr
xtr iref vdd 0 0 0 {' '.join(TRIM_PORTS)} trimout vdd 0 cp_trim
vtr vcp trimout 0
vhold vcp 0 0.575
vusw usw 0 0
vdsw dsw 0 0
""" + "\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS - 1, -1, -1))


def deck(title, parts, control):
    """A deck of parts chosen by the parameter part, each with its own sources."""
    # vdd comes from the corner's header, so the deck sets only its part
    lines = [title, "", ".param part=0", ".option method=trap", "", "vsupply vdd 0 {vdd}", ""]
    for number, (comment, body) in enumerate(parts):
        lines += [f".if (part == {number})", f"* {comment}", body, ".endif", ""]
    lines += [".control", "set num_threads=1", "set filetype=binary", control, ".endc", ".end", ""]
    return "\n".join(lines)


def clocked(slots, low=LOW_S):
    return deck_sources(slots, low=low) + "\nrref refsrc refin 50\nrdiv divsrc divin 50\n" + DEVICES


def pump_control(part):
    """ngspice commands that write the pump's DC currents, off and with each switch on, to pump.txt."""
    return f"alterparam part={part}\n" + """reset
op
let vd = v(vdd)
set vds = "$&vd"
let x = i(vhold)
echo "off_a = $&x" > pump.txt
alter vusw dc=$vds
op
let x = i(vhold)
echo "up_a = $&x" >> pump.txt
alter vusw dc=0
alter vdsw dc=$vds
op
let x = i(vhold)
echo "dn_a = $&x" >> pump.txt
"""


# the trim's DC run: the range's ends and either side of zero, at both ends and the middle of the pump's range
TRIM_VCP = (0.30, 0.575, 0.85)
TRIM_CODES = (TRIM_TOP, -TRIM_TOP - 1, 1, -1, 0)
# the charge curve is measured at this vcp alone
CURVE_VCP = 0.575
# the curve's slope is fitted over its points this near the zero-charge point
SLOPE_SPAN_S = 5e-12


def trim_word(code):
    """A trim code's word as the cell's bits read it."""
    if not -TRIM_TOP - 1 <= code <= TRIM_TOP:
        raise ValueError(f"trim code {code} does not fit {TRIM_BITS} bits")
    return code & ((1 << TRIM_BITS) - 1)


def trim_name(vcp, code):
    return f"trim_{round(vcp * 1000)}mv_{'m' if code < 0 else 'p'}{abs(code)}_a"


def trim_control(vcp=TRIM_VCP, codes=TRIM_CODES, part=3):
    """ngspice commands that write the pump's DC currents at the curve's vcp to pump.txt, and the pump's currents and
    the trim's at each code, at each vcp, to trim.txt.

    Each switch and each code takes one dc sweep of vcp, whose later points start from the one before instead of
    from gmin stepping; the trim is left at 0 and vcp at the curve's value, with $vds set to the supply."""
    step = vcp[1] - vcp[0]
    if len(vcp) < 2 or any(abs(b - a - step) > 1e-9 for a, b in zip(vcp, vcp[1:])) or CURVE_VCP not in vcp:
        raise ValueError("the trim's vcp values must be evenly spaced and hold the curve's")
    sweep = f"dc vhold {vcp[0]:g} {vcp[-1] + step / 100:g} {step:g}"
    centre = vcp.index(CURVE_VCP)
    order = [0] + [code for code in codes if code != 0]
    if 0 not in codes:
        raise ValueError("the trim's codes must hold 0, which is also the pump's off state")
    lines = [f"alterparam part={part}", "reset", 'echo "* offset trim" > trim.txt']
    for code in order:
        lines += [f"alter vtrim{bit} dc={'$vds' if trim_word(code) >> bit & 1 else 0}" for bit in range(TRIM_BITS)] if code else []
        lines.append(sweep)
        if code == 0:
            lines += ["let vd = v(vdd)[0]", 'set vds = "$&vd"', f"let x = i(vhold)[{centre}]", 'echo "off_a = $&x" > pump.txt']
        lines += [line for index, volts in enumerate(vcp)
                  for line in (f"let x = -i(vtr)[{index}]", f'echo "{trim_name(volts, code)} = $&x" >> trim.txt')]
        if code == 0:
            for switch, name in (("vusw", "up"), ("vdsw", "dn")):
                lines += [f"alter {switch} dc=$vds", sweep]
                for index, volts in enumerate(vcp):
                    lines += [f"let x = i(vhold)[{index}]", f'echo "{name}_{round(volts * 1000)}mv_a = $&x" >> trim.txt']
                lines += [f"let x = i(vhold)[{centre}]", f'echo "{name}_a = $&x" >> pump.txt', f"alter {switch} dc=0"]
    lines += [f"alter vtrim{bit} dc=0" for bit in range(TRIM_BITS)] + [f"alter vhold dc={CURVE_VCP}"]
    return "\n".join(lines) + "\n"


def trim_values(text, vcp=TRIM_VCP, codes=TRIM_CODES):
    """The pump's current and the trim's current at each code, at each vcp, from trim.txt."""
    values = {}
    for volts in vcp:
        millivolts = round(volts * 1000)
        up, dn = printed(text, f"up_{millivolts}mv_a"), printed(text, f"dn_{millivolts}mv_a")
        if up - dn <= 0:
            raise FigureError(f"the pump's current at vcp {volts} V has the wrong sign")
        values[volts] = {"icp": (up - dn) / 2, "trim": {code: printed(text, trim_name(volts, code)) for code in codes}}
    return values


def charge_slope(phases, charge, span=SLOPE_SPAN_S):
    """Slope of the net charge against phase at its zero-charge point, fitted over the points within span of it."""
    phases, charge = np.asarray(phases, dtype=float), np.asarray(charge, dtype=float)
    zero = zero_crossing(phases, charge)
    near = np.abs(phases - zero) <= span
    if np.count_nonzero(near) < 4:
        raise FigureError(f"{np.count_nonzero(near)} curve points within {span * 1e12:g} ps of the zero-charge point")
    slope = np.polyfit(phases[near], charge[near], 1)[0]
    if slope <= 0:
        raise FigureError("the charge falls with phase at its zero-charge point")
    return slope


def trim_shifts(values, slope, period=PERIOD, curve_vcp=CURVE_VCP):
    """Largest lock-point shift a code and the smaller reach of the range either way, in seconds, at each vcp.

    The curve is measured at curve_vcp alone, so its slope at another vcp is scaled by the pump's current there."""
    if curve_vcp not in values:
        raise FigureError(f"no trim run at the curve's vcp of {curve_vcp} V")
    shifts = {}
    for volts, entry in values.items():
        if 0 not in entry["trim"] or len(entry["trim"]) < 3:
            raise FigureError(f"the trim run at vcp {volts} V needs code 0 and codes either side")
        rise = {code: current - entry["trim"][0] for code, current in entry["trim"].items() if code}
        for code, current in rise.items():
            if current * code <= 0:
                raise FigureError(f"code {code} moves the trim's current the wrong way at vcp {volts} V")
        local = slope * entry["icp"] / values[curve_vcp]["icp"]
        per_code = max(abs(current / code) for code, current in rise.items())
        reach = min(rise[max(rise)], -rise[min(rise)])
        shifts[volts] = (per_code * period / local, reach * period / local)
    return shifts


def trim_figures(text, phases, charge):
    """The trim's figures from trim.txt and the charge curve at the curve's vcp."""
    values = trim_values(text)
    slope = charge_slope(phases, charge)
    shifts = trim_shifts(values, slope)
    centre = values[CURVE_VCP]
    return {"trim_step_ps": max(step for step, reach in shifts.values()) * 1e12,
            "trim_range_ps": min(reach for step, reach in shifts.values()) * 1e12,
            "trim_step_na": (centre["trim"][max(centre["trim"])] - centre["trim"][min(centre["trim"])])
            / (max(centre["trim"]) - min(centre["trim"])) * 1e9,
            "trim_zero_na": max((entry["trim"][0] for entry in values.values()), key=abs) * 1e9,
            "charge_slope_icp": slope / centre["icp"]}


def bench_schedules(curve=CURVE_PS):
    """The near transient (the curve below FAR_PS, the ramp and the sign steps, in the order of the full curve up to
    FAR_PS), the far one (the rest), the sweep and the comparison detector's zero.

    Ahead of the sign steps, where the full curve's last point stood, the near transient keeps a slot at that
    phase whose charge is not read."""
    above = [p for p in curve if p >= FAR_PS]
    near = schedule(curve=[p for p in curve if p < FAR_PS] + [max(curve)], sweep=(), ramp=RAMP_PS)
    near = [("settle" if kind == "curve" and phase * 1e12 >= FAR_PS else kind, edge, phase, start, stop)
            for kind, edge, phase, start, stop in near]
    far = schedule(curve=above, sign=(), sweep=())
    return near, far, schedule(curve=(), sign=(), sweep=SWEEP_PS), schedule(curve=(0,), sign=(), sweep=())


def bench_deck(curve=CURVE_PS, full=True):
    """The bench's deck; with full false, only the pump and the curve in one transient, for the curve target."""
    if full:
        near, far, sweep, zero = bench_schedules(curve)
    else:
        near, far, sweep, zero = schedule(curve=curve, sweep=()), [], [], []
    buffer = """
* reference buffer, loaded by a pulse cell input and the logic clock tree
rbuf refsrc bufin 50
xrb bufin refbuf vdd 0 refbuf
cbuf refbuf 0 40f"""
    parts = [(f"charge curve below {FAR_PS} ps, the sign's ramp and the sign steps, vcp held at the window centre", clocked(near) + "\n" + UNDER_TEST + buffer)]
    if full:
        parts += [
            ("the curve's far points", clocked(far) + "\n" + UNDER_TEST),
            ("a full period of phase error, a clearing slot ahead of each point", clocked(sweep) + "\n" + UNDER_TEST),
            ("the flip-flop-and-and detector on the same pump, at zero phase", clocked(zero) + f"""
xff refp divp up dn vdd 0 pfd_ffand
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xtr iref vdd 0 0 0 {TRIM_IDLE} vcp vdd 0 cp_trim
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0""")]
    parts.append(("pump alone, up and dn driven in dc", PUMP_ALONE))
    # the deck loads part 0, so its transient runs first, with no reset
    control = f"""* one transient through the curve below {FAR_PS} ps, the sign's ramp and the sign steps; with 5 ps steps the 0.5 ps grid's charge
* ripples by about 0.5 ps times Icp, with a period of 5 ps in phase
tran 1p {stop_time(near) * 1e9:.4f}n 0 5p
write curve.raw v(refp) v(divp) v(up) v(dn) v(sign) i(vhold)
destroy all
"""
    if full:
        control += f"""alterparam part=1
reset
tran 1p {stop_time(far) * 1e9:.4f}n 0 {FAR_STEP}
write far.raw v(up) v(dn) i(vhold)
destroy all
alterparam part=2
reset
tran 1p {stop_time(sweep) * 1e9:.4f}n 0 {SWEEP_STEP}
write sweep.raw v(refp) v(divp) i(vhold)
destroy all
alterparam part=3
reset
tran 1p {stop_time(zero) * 1e9:.4f}n 0 5p
write ffand.raw v(up) v(dn)
destroy all
"""
    control += f"""* pump currents and switch turn-on, 10% of the pump current, from dc
{trim_control(part=len(parts) - 1)}alter vdsw dc=0
dc vusw 0 $vds 0.002
let thr = 0.1*i(vhold)[length(i(vhold))-1]
meas dc ton_up find v(usw) when i(vhold)=$&thr
echo "ton_up_v = $&ton_up" >> pump.txt
alter vusw dc=0
dc vdsw 0 $vds 0.002
let thr = 0.1*i(vhold)[length(i(vhold))-1]
meas dc ton_dn find v(dsw) when i(vhold)=$&thr
echo "ton_dn_v = $&ton_dn" >> pump.txt"""
    return deck("pfdcp detector and pump", parts, control)


def pump_values(text, turn_on=True):
    """Pump current, standing leakage and, where the deck swept them, the switches' turn-on."""
    off, up, dn = (printed(text, name) for name in ("off_a", "up_a", "dn_a"))
    if up - off <= 0 or off - dn <= 0:
        raise FigureError("the pump's up or down current has the wrong sign")
    values = {"icp": (up - dn) / 2, "icp_up": up - off, "icp_dn": off - dn, "leakage": off}
    if turn_on:
        values.update(ton_up=printed(text, "ton_up_v"), ton_dn=printed(text, "ton_dn_v"))
    return values


def curve_figures(runs, pump, vdd):
    """The rows of the detector-and-pump bench from the curve's transients, each a (vectors, slots) pair; the first
    holds the zero-phase point and the sign steps."""
    phases, charge, up, dn = [], [], [], []
    for vectors, slots in runs:
        t = vectors["time"]
        curve = [slot for slot in slots if slot[0] in ("curve", "ramp")]
        phases += [slot[2] for slot in curve]
        charge += list(charges(t, vectors["i(vhold)"], curve, pump["leakage"]))
        up += list(peaks(t, vectors["v(up)"], curve))
        dn += list(peaks(t, vectors["v(dn)"], curve))
    order = np.argsort(phases, kind="stable")
    phases, charge, up, dn = (np.asarray(values)[order] for values in (phases, charge, up, dn))
    above = np.where(phases > 0, dn - pump["ton_dn"], up - pump["ton_up"])
    start = onset(phases, above)
    vectors, slots = runs[0]
    t = vectors["time"]
    zero = [slot for slot in slots if slot[0] in ("curve", "ramp") and slot[2] == 0]
    if len(zero) != 1:
        raise FigureError("no single zero-phase point")
    signs, _ = select(slots, slots, "sign")
    figures = {
        "zero_jump_ps": zero_jump(phases, charge, pump["icp"]) * 1e12,
        "onset_ps": start * 1e12,
        "dead_zone_ps": dead_zone(phases, charge, pump["icp"]) * 1e12,
        "tail_margin_mv": tail_margin(phases, above, start) * 1e3,
        "sign_missed": sign_missed(t, vectors["v(sign)"], signs, vdd),
        "sign_steps": len(signs),
        "zero_charge_ps": zero_crossing(phases, charge) * 1e12,
        "overlap_pfd_ps": overlap(t, vectors["v(up)"], vectors["v(dn)"], pump["ton_up"], pump["ton_dn"],
                                  zero[0][3], zero[0][4]) * 1e12,
    }
    return figures, np.column_stack([phases * 1e12, charge * 1e12, charge / pump["icp"] * 1e12])


def sweep_wrong(vectors, slots, leakage):
    """Points of the full-period sweep whose net charge has the wrong sign."""
    sweep, _ = select(slots, slots, "sweep")
    charge = charges(vectors["time"], vectors["i(vhold)"], sweep, leakage)
    return int(sum(1 for slot, q in zip(sweep, charge) if q * slot[2] <= 0))


def ffand_overlap(vectors, slots, pump):
    zero = [slot for slot in slots if slot[0] == "curve"]
    if len(zero) != 1:
        raise FigureError("the comparison run holds one zero-phase point")
    return overlap(vectors["time"], vectors["v(up)"], vectors["v(dn)"], pump["ton_up"], pump["ton_dn"],
                   zero[0][3], zero[0][4])


def bench_figures(folder, vdd):
    folder = Path(folder)
    pump = pump_values((folder / "pump.txt").read_text())
    near, far, sweep, zero = bench_schedules()
    vectors = read_raw(folder / "curve.raw")
    figures, table = curve_figures([(vectors, near), (read_raw(folder / "far.raw"), far)], pump, vdd)
    figures["sign_threshold_ps"] = ramp_threshold(vectors["time"], vectors["v(sign)"], near, vdd) * 1e12
    figures["wrong_sign_points"] = sweep_wrong(read_raw(folder / "sweep.raw"), sweep, pump["leakage"])
    ffand = ffand_overlap(read_raw(folder / "ffand.raw"), zero, pump)
    if ffand <= 0:
        raise FigureError("the comparison detector shows no overlap")
    figures["overlap_ffand_ps"] = ffand * 1e12
    figures["overlap_ratio"] = figures["overlap_pfd_ps"] / figures["overlap_ffand_ps"]
    figures["icp_ua"] = pump["icp"] * 1e6
    figures["ton_up_v"], figures["ton_dn_v"] = pump["ton_up"], pump["ton_dn"]
    figures.update(trim_figures((folder / "trim.txt").read_text(), table[:, 0] * 1e-12, table[:, 1] * 1e-12))
    np.savetxt(folder / "pfdcp_curve.csv", table, delimiter=",", header="phase_ps,charge_pc,charge_over_icp_ps", comments="")
    return figures


CURVE_FILE = "pfdcp_curve_tt.csv"


def curve_target(root):
    """The full-resolution curve at tt from the kit's typical models and the schematic netlists."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = Path(root) / "build" / "curve"
    folder.mkdir(parents=True, exist_ok=True)
    header = [f".lib {kit / 'models' / name}.lib {corner}" for name, corner in
              (("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"),
               ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt"))]
    # ngspice reads the comparison detector's part too, so its cells come in as well
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header += [".temp 27", ".param vdd=1.2 vddh=3.3", f".include {cells}"]
    header += [f".include {Path(root) / 'build' / 'netlist' / cell}.spice" for cell in ("pulse", "pfd", "pfd_ffand", "bbpd", "cp", "cp_trim", "lf", "refbuf")]
    text = bench_deck(curve=FINE_PS, full=False)
    title, rest = text.split("\n", 1)
    (folder / "curve.sp").write_text(title + "\n" + "\n".join(header) + "\n" + rest)
    (folder / ".spiceinit").write_text("".join(f"osdi '{kit / 'osdi' / name}'\n" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    import subprocess
    done = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "curve.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed; see {folder / 'curve.log'}")
    pump = pump_values((folder / "pump.txt").read_text())
    figures, table = curve_figures([(read_raw(folder / "curve.raw"), schedule(curve=FINE_PS, sweep=()))], pump, 1.2)
    np.savetxt(folder / CURVE_FILE, table, delimiter=",", header="phase_ps,charge_pc,charge_over_icp_ps", comments="")
    figures["icp_ua"] = pump["icp"] * 1e6
    return figures


def main(argv):
    if len(argv) == 2 and argv[1] == "curve":
        for name, value in curve_target(Path(__file__).resolve().parents[1]).items():
            print(f"{name} = {value:.6g}")
        print(f"curve written to build/curve/{CURVE_FILE}")
        return
    commands = ("deck", "mc_deck", "dead_zone_deck", "figures", "mc_figures", "dead_zone_figures")
    if len(argv) != 2 or argv[1] not in commands:
        raise SystemExit(f"usage: python3 -m polfrac.pfdcp {'|'.join(commands)}|curve")
    if argv[1] == "deck":
        sys.stdout.write(bench_deck())
        return
    if argv[1] in ("mc_deck", "dead_zone_deck"):
        sys.stdout.write(mc_deck() if argv[1] == "mc_deck" else dead_zone_deck())
        return
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this through signoff") from None
    figures = {"figures": bench_figures, "mc_figures": mc_figures, "dead_zone_figures": dead_zone_figures}[argv[1]](folder, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")



def short_deck(title, comment, slots, step, raw, saved):
    """One transient of the detector and pump over the slots, after the pump's DC currents."""
    parts = [(comment, clocked(slots) + "\n" + UNDER_TEST), ("pump alone, up and dn driven in dc", PUMP_ALONE)]
    control = f"""{pump_control(1)}destroy all
alterparam part=0
reset
tran 1p {stop_time(slots) * 1e9:.4f}n 0 {step}
write {raw} {saved}"""
    return deck(title, parts, control)


def mc_schedule():
    """Slots of the mismatch run's transient, the same at each vcp; the phases shown are the first guesses, all zero.

    The last slot ends MC_TAIL_S after its edge, since no slot follows it."""
    slots = schedule(curve=(0.0,) * (MC_SLOTS - 1), sign=(), sweep=(), settle=(0.0,), slot=MC_SLOT_S, lead=MC_LEAD_S,
                     begin=MC_BEGIN_S)
    kind, edge, phase, start, stop = slots[-1]
    return slots[:-1] + [(kind, edge, phase, start, edge + MC_TAIL_S)]


def level_name(level):
    return f"{round(level * 1000)}mv"


# a mark in the divider's PWL, 0.25 ns into each slot and before its edge: ngspice sets a PWL corner as a time
# point only when it reaches the corner before it, so an edge altered in after the last corner would fall between
# time points; each mark is reached, and points the way to the edge that follows it
MARK_S = 0.25e-9


def divider_corners(slots, count):
    """The divider's PWL over the first count slots, each fall at its slot's edge plus the phase in vector p<slot>,
    and the mark of the slot after."""
    values = ["0 $&vlevel"]
    for index, (kind, edge, phase, start, stop) in enumerate(slots[:count]):
        values += [f"{start + MARK_S:.4e} $&vlevel", f"$&fall{index} $&vlevel", f"$&low{index} 0", f"$&rise{index} 0",
                   f"$&high{index} $&vlevel"]
    values.append(f"{slots[count - 1][4] + MARK_S:.4e} $&vlevel")
    return f"alter vdiv pwl = [ {' '.join(values)} ]"


def corner_vectors(slots, index):
    edge = slots[index][1]
    return (f"let fall{index} = {edge:.4e} + p{index}\nlet low{index} = fall{index} + {EDGE_S:g}\n"
            f"let rise{index} = fall{index} + {LOW_S:g}\nlet high{index} = rise{index} + {EDGE_S:g}\n")


def limited(name):
    return (f"if {name} > {MC_REACH_S:g}\nlet {name} = {MC_REACH_S:g}\nend\n"
            f"if {name} < {-MC_REACH_S:g}\nlet {name} = {-MC_REACH_S:g}\nend\n")


def secant(index):
    """Control lines that set the slope s from slots index-1 and index, the guess where that is flat or backward."""
    before = index - 1
    return (f"let s = {MC_SLOPE_GUESS:g}\nif abs(p{index} - p{before}) > 1e-14\n"
            f"let s = (q{index} - q{before}) / (p{index} - p{before})\nend\n"
            f"if s < {MC_SLOPE_GUESS / 4:g}\nlet s = {MC_SLOPE_GUESS:g}\nend\n"
            f"if s > {MC_SLOPE_GUESS * 4:g}\nlet s = {MC_SLOPE_GUESS:g}\nend\n")


def steering(slots):
    """Control lines run at the end of each slot but the last: the slot's charge, the next slot's phase, its edge."""
    lines = ""
    last = len(slots) - 1
    for index, (kind, edge, phase, start, stop) in enumerate(slots[:-1]):
        after = index + 1
        # the charge to the stop, a few picoseconds past the slot's end, where the current has died away; meas's own
        # integ disagreed with the trapezoid sum over the same points by up to 0.3 fC
        lines += f"let charge = integ(i(vhold))\nlet total{index} = charge[length(charge) - 1]\n"
        lines += f"let q{index} = total{index}\n" if index == 0 else f"let q{index} = total{index} - total{index - 1}\n"
        if index == 0:
            lines += f"let p1 = -q0 / {MC_SLOPE_GUESS:g}\n"
        elif after < last:
            lines += secant(index) + f"let p{after} = p{index} - q{index} / s\n"
        else:
            # the last slot steps over zero, so that the fitted slots straddle it
            lines += secant(index) + f"let p{after} = p{index} - 2 * q{index} / s\n"
            lines += (f"if abs(p{after} - p{index}) < {MC_CROSS_S:g}\nlet p{after} = p{index} - {MC_CROSS_S:g}\n"
                      f"if q{index} < 0\nlet p{after} = p{index} + {MC_CROSS_S:g}\nend\nend\n")
        lines += limited(f"p{after}") + corner_vectors(slots, after) + divider_corners(slots, after + 1) + "\ndelete all\n"
        if after < last:
            lines += f"stop when v(clock) > {slots[after][4] * 1e9:.4f}\n"
        lines += "resume\n"
    return lines


def mc_deck():
    """One circuit for the three held vcp, so that one sample's draw holds for all three."""
    slots = mc_schedule()
    # the loop filter is left out: with vcp held it carries no current, and it slows each operating point
    circuit = UNDER_TEST.replace("xlf vcp vctrl 0 lf\n", "")
    # the run's time in nanoseconds as a node: a stop on time itself is refused once an earlier run has passed it
    timer = f"vclock clock 0 pwl(0 0 {stop_time(slots) * 1e9:.4f}n {stop_time(slots) * 1e9:.4f})"
    parts = [("the detector and pump, vcp held", clocked(slots) + "\n" + circuit + "\n" + timer + "\n.csparam vlevel={vdd}")]
    runs = ""
    for level in MC_VCP:
        # each transient starts from the operating point at its own vcp, since a held vcp that steps settles slowly
        runs += f"""alter vhold dc={level}
let p0 = 0
{corner_vectors(slots, 0)}{divider_corners(slots, 1)}
delete all
stop when v(clock) > {slots[0][4] * 1e9:.4f}
tran 1p {stop_time(slots) * 1e9:.4f}n 0 {MC_STEP}
{steering(slots)}write mc_{level_name(level)}.raw i(vhold) v(refsrc) v(divsrc)
destroy all
"""
    return deck("pfdcp_mc static phase error with mismatch", parts, runs.rstrip("\n"))


def steered_points(vectors, slots, vdd):
    """Phase and net charge of each slot: the phase from the two sources' falling edges, the charge less the
    standing leakage at the operating point."""
    time = vectors["time"]
    falls = {name: measure.crossings(time, vectors[f"v({name}src)"], vdd / 2, "fall") for name in ("ref", "div")}
    phases = []
    for kind, edge, phase, start, stop in slots:
        found = {name: values[(values >= start) & (values <= stop)] for name, values in falls.items()}
        if any(values.size != 1 for values in found.values()):
            raise FigureError(f"the slot from {start * 1e9:g} ns holds no single edge of each source")
        phases.append(float(found["div"][0] - found["ref"][0]))
    current = vectors["i(vhold)"]
    charge = charges(time, current, slots, float(current[0]))
    if not np.all(np.isfinite(charge)):
        raise FigureError("the charge is not a number")
    return np.array(phases), charge


def steered_zero(phases, charge, fit=MC_FIT, pair=MC_PAIR_S, outside=MC_OUTSIDE_S):
    """Zero-charge phase on the line fitted to the last fit slots, which lie no wider apart than pair; a zero more
    than outside beyond them is an error."""
    phases, charge = np.asarray(phases, dtype=float), np.asarray(charge, dtype=float)
    if len(phases) < fit or len(phases) != len(charge) or fit < 2:
        raise FigureError(f"fewer than {fit} steered slots")
    last, measured = phases[-fit:], charge[-fit:]
    if np.ptp(last) > pair:
        raise FigureError(f"the last {fit} slots span {np.ptp(last) * 1e12:.2f} ps")
    if np.ptp(last) == 0:
        raise FigureError(f"the last {fit} slots share one phase")
    slope, intercept = np.polyfit(last, measured, 1)
    if slope <= 0:
        raise FigureError(f"the charge does not rise with phase over the last {fit} slots")
    zero = -intercept / slope
    if zero < last.min() - outside or zero > last.max() + outside:
        raise FigureError(f"zero charge at {zero * 1e12:.2f} ps lies outside the last {fit} slots, from "
                          f"{last.min() * 1e12:.2f} to {last.max() * 1e12:.2f} ps")
    return zero


def worst_crossing(crossings):
    """The vcp whose zero-charge phase lies farthest from zero, and that distance."""
    if not crossings:
        raise FigureError("no zero-charge phase to judge")
    values = np.array(list(crossings.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise FigureError("a zero-charge phase is not a number")
    level = max(crossings, key=lambda key: abs(crossings[key]))
    return level, abs(crossings[level])


def mc_figures(folder, vdd):
    folder = Path(folder)
    slots = mc_schedule()
    crossings, gaps = {}, {}
    for level in MC_VCP:
        phases, charge = steered_points(read_raw(folder / f"mc_{level_name(level)}.raw"), slots, vdd)
        crossings[level] = steered_zero(phases, charge)
        gaps[level] = np.ptp(phases[-MC_FIT:])
    level, worst = worst_crossing(crossings)
    figures = {"static_error_ps": worst * 1e12, "static_error_vcp_v": level}
    for held, crossing in crossings.items():
        figures[f"zero_charge_{level_name(held)}_ps"] = crossing * 1e12
    figures["steered_span_ps"] = max(gaps.values()) * 1e12
    return figures


def dead_zone_deck():
    return short_deck("pfdcp dead zone of the drawn detector and pump", "charge about zero, vcp held at the window centre",
                      schedule(curve=DEAD_ZONE_PS, sign=(), sweep=()), "5p", "dead_zone.raw", "i(vhold)")


def dead_zone_figures(folder, vdd):
    folder = Path(folder)
    pump = pump_values((folder / "pump.txt").read_text(), turn_on=False)
    slots = schedule(curve=DEAD_ZONE_PS, sign=(), sweep=())
    vectors = read_raw(folder / "dead_zone.raw")
    curve, _ = select(slots, slots, "curve")
    phases = np.array([slot[2] for slot in curve])
    charge = charges(vectors["time"], vectors["i(vhold)"], curve, pump["leakage"])
    return {"dead_zone_ps": dead_zone(phases, charge, pump["icp"]) * 1e12,
            "zero_jump_ps": zero_jump(phases, charge, pump["icp"]) * 1e12,
            "icp_ua": pump["icp"] * 1e6}


if __name__ == "__main__":
    main(sys.argv)
