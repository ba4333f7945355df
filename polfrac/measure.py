import numpy as np


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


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
