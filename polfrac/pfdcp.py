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
# half a reference period a phase step: a pulse pair and its tails are over within 1.5 ns
SLOT_S = PERIOD / 2
# inputs low this long after each falling edge, so that a full-period step still leaves them high between edges
LOW_S = 1e-9
SETTLING = (0.0, 0.0)
CURVE_PS = (-200, -150, -100, -70, -50, -45, -40, -36, -33, -30, -27, -24, -20, -16, -12, -9, -7, -6,
            *np.arange(-5, 5.25, 0.5).tolist(),
            6, 7, 9, 12, 16, 20, 24, 27, 30, 33, 36, 40, 45, 50, 70, 100, 150, 200)
# each flips the sign of the last
SIGN_PS = (-0.5, 0.5, -2, 2, -10, 10, -25, 25, -50, 50)
# a full period of phase error; a zero-phase slot ahead of each clears a latch left set by the last
SWEEP_PS = tuple(p for p in range(-3250, 3251, 250) if p != 0)
SWEEP_SLOT_S = PERIOD
SWEEP_EDGE_S = 3.4e-9
# the fine curve of the curve target
FINE_PS = (*range(-200, -30, 5), *np.arange(-30, 30.25, 0.5).tolist(), *range(35, 201, 5))
# the mismatch run: enough points about zero to place the crossing, then the sign steps
MC_PS = (-40, -25, -15, -10, -6, -4, -2, -1, 0, 1, 2, 4, 6, 10, 15, 25, 40)


class FigureError(RuntimeError):
    pass


def schedule(curve=CURVE_PS, sign=SIGN_PS, sweep=SWEEP_PS):
    """Slots of the one transient: (kind, reference edge, phase, slot start, slot end), phase in seconds."""
    slots, start = [], START_S
    for kind, phases in (("settle", SETTLING), ("curve", curve), ("sign", sign)):
        for phase in phases:
            edge = start + 0.8e-9
            slots.append((kind, edge, phase * 1e-12, start, start + SLOT_S))
            start += SLOT_S
    for phase in sweep:
        slots.append(("clear", start + 0.8e-9, 0.0, start, start + SLOT_S))
        start += SLOT_S
        slots.append(("sweep", start + SWEEP_EDGE_S, phase * 1e-12, start, start + SWEEP_SLOT_S))
        start += SWEEP_SLOT_S
    return slots


def sources(slots):
    """PWL points of the reference and divider sources, each falling edge held low for LOW_S."""
    lines = {}
    for name, moved in (("ref", False), ("div", True)):
        points = ["0 {vdd}"]
        for kind, edge, phase, start, stop in slots:
            fall = edge + (phase if moved else 0.0)
            rise = fall + LOW_S
            points.append(f"{fall * 1e9:.4f}n {{vdd}} {(fall + EDGE_S) * 1e9:.4f}n 0 "
                          f"{rise * 1e9:.4f}n 0 {(rise + EDGE_S) * 1e9:.4f}n {{vdd}}")
        lines[name] = points
    return lines


def deck_sources(slots, indent="+ "):
    """The two sources as deck lines."""
    text = []
    for name in ("ref", "div"):
        points = sources(slots)[name]
        text.append(f"v{name} {name}src 0 pwl(")
        text += [indent + point for point in points]
        text.append(indent + ")")
    return "\n".join(text)


def stop_time(slots):
    return slots[-1][4]


def printed(text, name):
    """The value of a 'name = number' line; a missing, repeated or unreadable one is an error."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", text, re.I)
    if len(found) != 1:
        raise FigureError(f"{name}: {len(found)} values printed, one expected")
    return float(found[0])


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


def onset(phases, lagging, turn_on):
    """Smallest phase error, on either side, at which the lagging output's peak stays below turn-on.

    The crossing is interpolated between the last grid point that still pulses and the first that does not;
    a side on which the lagging output pulses out to the grid's end, or never pulses, is an error."""
    phases, lagging = np.asarray(phases, dtype=float), np.asarray(lagging, dtype=float)
    if phases.shape != lagging.shape or phases.size < 4 or not np.all(np.diff(phases) > 0):
        raise FigureError("onset needs a rising phase grid with a peak at each point")
    sides = []
    for sign in (1, -1):
        keep = sign * phases > 0
        p, v = sign * phases[keep], lagging[keep]
        order = np.argsort(p)
        p, v = p[order], v[order]
        below = v < turn_on
        if below[0]:
            raise FigureError("the lagging output does not pulse at the smallest phase error")
        if not np.any(below):
            raise FigureError("the lagging output still pulses at the grid's end")
        k = int(np.argmax(below))
        share = (v[k - 1] - turn_on) / (v[k - 1] - v[k])
        sides.append(p[k - 1] + share * (p[k] - p[k - 1]))
    return min(sides)


def tail(phases, lagging, turn_on, onset_s, beyond):
    """Highest lagging-output peak at phase errors at least beyond past the onset, and its margin to turn-on."""
    phases, lagging = np.asarray(phases, dtype=float), np.asarray(lagging, dtype=float)
    keep = np.abs(phases) >= onset_s + beyond
    if np.count_nonzero(keep & (phases > 0)) == 0 or np.count_nonzero(keep & (phases < 0)) == 0:
        raise FigureError("no grid point beyond the onset on one side")
    worst = float(np.max(lagging[keep]))
    return worst, turn_on - worst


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


def overlap(time, up, dn, turn_on_up, turn_on_dn, start, stop):
    """Time within the window for which both outputs stand above their switches' turn-on."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise FigureError("the overlap window holds no samples")
    both = (up[inside] > turn_on_up) & (dn[inside] > turn_on_dn)
    return float(np.trapezoid(both.astype(float), time[inside]))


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
