import re

import numpy as np


def printed_values(text, name):
    """Every value that a run printed as 'name = number', in order."""
    pattern = rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$"
    return [float(value) for value in re.findall(pattern, text, re.I)]


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def _paired(first, second, least, message):
    """Two finite arrays of one shape and at least least values each, or a ValueError with message."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size < least or not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(message)
    return first, second


def crossings(t, v, level, edge):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def phase_errors(reference, divided, period):
    """For each reference edge, the nearest divided edge's lateness, where one lies within half a period."""
    reference, divided = np.asarray(reference, dtype=float), np.asarray(divided, dtype=float)
    if period <= 0:
        raise ValueError("the period must be positive")
    if reference.size == 0 or divided.size == 0:
        raise ValueError("no edges to pair")
    place = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1) if divided.size > 1 else np.zeros(reference.size, int)
    before, after = divided[place - 1] if divided.size > 1 else divided[place], divided[place]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    error = nearest - reference
    keep = np.abs(error) < period / 2
    return reference[keep], error[keep]


def residual(errors, count=20):
    """Largest magnitude among the last count errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise ValueError(f"{errors.size} phase errors, {count} needed")
    return float(np.max(np.abs(errors[-count:])))


def mean_power(t, current, volts, start, stop):
    """Average power drawn from a source whose branch current is current, between start and stop."""
    t, current = _checked(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the window lies outside the run")
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], current[inside]
    # ngspice gives a source's current flowing into its positive node, so a load is negative
    return float(-volts * np.trapezoid(values, times) / (times[-1] - times[0]))


def edge_counts(edges, ticks):
    """Ticks (oscillator edges) in each span from one divider edge to the next."""
    edges, ticks = np.asarray(edges, dtype=float), np.asarray(ticks, dtype=float)
    if edges.ndim != 1 or ticks.ndim != 1 or edges.size < 2:
        raise ValueError("two divider edges at least, and one-dimensional arrays")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(ticks))) or np.any(np.diff(edges) <= 0) or np.any(np.diff(ticks) < 0):
        raise ValueError("edges must rise and hold numbers only")
    if ticks.size == 0 or ticks[0] > edges[0] or ticks[-1] < edges[-1]:
        raise ValueError("the oscillator's edges must span the divider's")
    return np.diff(np.searchsorted(ticks, edges))


def count_errors(counts, moduli):
    """Periods whose count differs from the modulus set for them."""
    counts, moduli = np.asarray(counts), np.asarray(moduli)
    if counts.shape != moduli.shape or counts.size == 0:
        raise ValueError("one modulus for each counted period")
    return int(np.count_nonzero(counts != moduli))


def cycle_charges(t, charge, bounds, width=0.0):
    """Net charge in each span between successive bounds, from a waveform of the charge held.

    With a width, the charge at each bound is its mean over a window of that width centred there, which
    removes a ripple whose period divides the width.
    """
    t, charge = _checked(t, charge)
    bounds = np.asarray(bounds, dtype=float)
    if not width >= 0:
        raise ValueError(f"the window's width must not be negative, not {width}")
    if (bounds.size < 2 or np.any(np.diff(bounds) <= 0) or bounds[0] - width / 2 < t[0]
            or bounds[-1] + width / 2 > t[-1]):
        raise ValueError("bounds must rise and lie inside the run, with their windows")
    if width == 0:
        return np.diff(np.interp(bounds, t, charge))
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (charge[1:] + charge[:-1]) / 2)])
    means = (np.interp(bounds + width / 2, t, area) - np.interp(bounds - width / 2, t, area)) / width
    return np.diff(means)


def sign_errors(charges, errors, zero, guard=0.0):
    """Cycles whose net charge has the wrong sign for the phase error against the zero-charge point.

    A positive error (divider late) must give a positive charge; cycles within guard of the zero are not judged.
    Returns the errors and the number judged.
    """
    charges, errors = _paired(charges, errors, 1, "one finite charge for each phase error")
    judged = np.abs(errors - zero) >= guard
    wrong = judged & (np.sign(charges) != np.sign(errors - zero))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def bbpd_errors(levels, errors, threshold, guard=0.0):
    """Cycles whose sign output disagrees with the phase error: high when the divider is late."""
    levels, errors = _paired(levels, errors, 1, "one finite level for each phase error")
    judged = np.abs(errors) >= guard
    wrong = judged & ((levels > threshold) != (errors > 0))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def agreement(model, run):
    """Largest difference of two phase-error trajectories, as a percentage of the run's first error."""
    model, run = _paired(model, run, 2, "two finite trajectories of equal length")
    if run[0] == 0:
        raise ValueError("the run starts with no phase step")
    return float(np.max(np.abs(model - run)) / abs(run[0]) * 100)


def modulus_window(leads, taken):
    """The shortest lead of a modulus change before the divider's edge that still acts on the next period.

    leads are the times from each change of p to the next divider edge; taken says whether that edge's period
    had the new modulus. Every miss must be shorter than every hit.
    """
    leads, taken = np.asarray(leads, dtype=float), np.asarray(taken, dtype=bool)
    if leads.shape != taken.shape or leads.size == 0 or not np.all(np.isfinite(leads)):
        raise ValueError("one finite lead for each outcome")
    if not np.any(taken):
        raise ValueError("no change acted on the next period")
    hit = float(np.min(leads[taken]))
    if np.any(leads[~taken] >= hit):
        raise ValueError("a change missed with a longer lead than one that acted")
    return hit


def event_misses(pairs, rises, t, level, threshold, period):
    """Detector pairs whose event level, read at the first rising clock edge after the pair, is below threshold.

    That edge must come within one period of its pair."""
    pairs, rises = np.asarray(pairs, dtype=float), np.asarray(rises, dtype=float)
    t, level = _checked(t, level)
    if pairs.size == 0 or not (np.all(np.isfinite(pairs)) and np.all(np.isfinite(rises))) or np.any(np.diff(rises) <= 0):
        raise ValueError("finite pair times and rising clock edges in order")
    after = np.searchsorted(rises, pairs, side="right")
    if np.any(after >= rises.size) or np.any(rises[np.minimum(after, rises.size - 1)] - pairs > period):
        raise ValueError("a pair has no rising clock edge within a period after it")
    reads = rises[after]
    if np.any(reads > t[-1]):
        raise ValueError("a clock edge lies beyond the waveform")
    return int(np.count_nonzero(np.interp(reads, t, level) < threshold))


def following_delays(starts, ends, period):
    """Delay from each start to the first end after it, for the starts with an end within a period."""
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends))) or np.any(np.diff(ends) <= 0):
        raise ValueError("finite edge times, the ends in order")
    place = np.searchsorted(ends, starts, side="right")
    inside = place < ends.size
    delays = ends[place[inside]] - starts[inside]
    delays = delays[delays < period]
    if delays.size == 0:
        raise ValueError("no start has an end within a period after it")
    return delays
