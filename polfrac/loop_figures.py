import math

import numpy as np
from scipy.optimize import brentq

# four-term Blackman-Harris: sidelobes below -92 dB, main lobe four bins either side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
WINDOW_HALF_WIDTH = 4
# a tone below this level is read as absent
FLOOR_DBC = -300.0


def _sequence(values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"a sequence of {least} values or more is needed, not {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the sequence holds a value that is not a number")
    return values


def window(count):
    angle = 2 * np.pi * np.arange(count) / (count - 1)
    return sum(term * (-1) ** order * np.cos(order * angle) for order, term in enumerate(WINDOW_TERMS))


def resolution_hz(count, rate_hz):
    """The closest that a tone may lie to zero offset, or to another, in a record of count samples."""
    return (WINDOW_HALF_WIDTH + 1) * rate_hz / count


def tone_dbc(phase_rad, offset_hz, rate_hz):
    """One sideband of a phase-modulation tone in dBc, from the output phase sampled at rate_hz.

    A phase of beta sin(2 pi f t) puts beta / 2 of the carrier's amplitude into each sideband. The
    record loses its mean and slope (a residual frequency error) before the window, and the window's
    sum scales its transform at exactly offset_hz back to the tone's amplitude.
    """
    phase = _sequence(phase_rad, 64)
    if not rate_hz > 0:
        raise ValueError("the sample rate must be positive")
    if not resolution_hz(phase.size, rate_hz) <= offset_hz <= rate_hz / 2 - resolution_hz(phase.size, rate_hz):
        raise ValueError(f"a tone at {offset_hz:.4g} Hz is not resolved in {phase.size} samples at {rate_hz:.4g} Hz")
    index = np.arange(phase.size)
    flat = phase - np.polyval(np.polyfit(index, phase, 1), index)
    weights = window(phase.size)
    transform = np.sum(weights * flat * np.exp(-2j * np.pi * offset_hz / rate_hz * index))
    amplitude = 2 * abs(transform) / np.sum(weights)
    return max(20 * math.log10(amplitude / 2) if amplitude > 0 else FLOOR_DBC, FLOOR_DBC)


def fractional_offsets(fraction, rate_hz, count, limit=2048):
    """Offsets of a first-order accumulator's tones: multiples of the fraction times the rate, folded
    into zero to half the rate, each once; those that the record cannot resolve from zero, or from half
    the rate, are left out."""
    if not 0 < fraction < 1:
        raise ValueError(f"fraction {fraction} has no fractional tones")
    closest = resolution_hz(count, rate_hz)
    offsets = []
    for multiple in range(1, limit + 1):
        folded = (multiple * fraction) % 1.0
        folded = min(folded, 1 - folded) * rate_hz
        if closest <= folded <= rate_hz / 2 - closest and all(abs(folded - known) > closest / 4 for known in offsets):
            offsets.append(folded)
    if not offsets:
        raise ValueError(f"no tone of fraction {fraction} is resolved in {count} samples")
    return np.array(offsets)


def worst_tone(phase_rad, offsets_hz, rate_hz):
    """The largest tone at the given offsets, in dBc, and its offset."""
    levels = [tone_dbc(phase_rad, offset, rate_hz) for offset in offsets_hz]
    if not levels:
        raise ValueError("no offsets to read")
    index = int(np.argmax(levels))
    return levels[index], float(offsets_hz[index])


def output_phase(cycles, channel_hz, rate_hz):
    """Output phase in rad at each reference period from the oscillator's cycle count there."""
    cycles = _sequence(cycles, 2)
    if np.any(np.diff(cycles) <= 0):
        raise ValueError("the cycle count must rise")
    return 2 * np.pi * (cycles - channel_hz / rate_hz * np.arange(cycles.size))


def worst(figures, larger=True):
    """The worst of labelled figures, the largest unless larger is False: (label, value)."""
    items = list(dict(figures).items())
    if not items:
        raise ValueError("no figures to choose from")
    values = np.array([value for _, value in items], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a figure is not a number: {dict(items)}")
    index = int(np.argmax(values) if larger else np.argmin(values))
    return items[index][0], float(values[index])


# loop

def filter_impedance(frequency_hz, r_ohm, c1_f, c2_f, r3_ohm=0.0, c3_f=0.0):
    """vctrl over the pump's current: R and C1 in series across C2, then R3 into C3 where there is a third pole."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    if min(r_ohm, c1_f, c2_f) <= 0 or (r3_ohm > 0) != (c3_f > 0):
        raise ValueError("the filter needs positive R, C1 and C2, and R3 with C3 or neither")
    admittance = s * c2_f + 1 / (r_ohm + 1 / (s * c1_f))
    if r3_ohm > 0:
        admittance = admittance + 1 / (r3_ohm + 1 / (s * c3_f))
        return 1 / admittance / (1 + s * r3_ohm * c3_f)
    return 1 / admittance


def loop_gain(frequency_hz, detector_a, impedance_ohm, kvco_hz_v, division):
    """Open-loop gain of the charge-pump loop: detector gain (charge per period over phase error in
    seconds, in A), filter, oscillator gain in Hz/V and the division."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return detector_a * np.asarray(impedance_ohm) * kvco_hz_v / (s * division)


def crossover(gain, low_hz=1e3, high_hz=1e9, points=400):
    """Unity-gain frequency and phase margin in degrees of an open-loop gain given as a function of frequency.

    The gain must fall through one exactly once over the range.
    """
    grid = np.geomspace(low_hz, high_hz, points)
    magnitude = np.abs(gain(grid))
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the loop gain is not a number somewhere in the range")
    above = magnitude > 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1 or not above[0]:
        raise ValueError(f"the loop gain crosses one {changes.size} times, or starts below it")
    index = changes[0]
    unity = brentq(lambda f: math.log(abs(gain(np.array([f]))[0])), grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)
    # margin from the unwrapped phase, followed up from the lowest frequency
    path = np.append(grid[grid < unity], unity)
    angle = np.degrees(np.unwrap(np.angle(gain(path))))
    return float(unity), float(180 + angle[-1])


def detector_gain(phases_s, curve_phase_s, curve_charge_c, spread_s=0.0, nodes=21):
    """Gain of the charge curve in A (charge per period over phase error) as the loop sees it over a
    distribution of phase errors: the covariance of charge with phase over the variance of phase.

    The distribution is the given phases, each blurred by a normal spread of spread_s. For a straight
    curve this is its slope whatever the distribution; a step at zero adds the step's charge times
    the mean of |phase| over its variance.
    """
    phases = _sequence(phases_s, 1)
    curve_phase_s = _sequence(curve_phase_s, 2)
    curve_charge_c = _sequence(curve_charge_c, 2)
    if curve_phase_s.shape != curve_charge_c.shape or np.any(np.diff(curve_phase_s) <= 0):
        raise ValueError("the charge curve needs rising phases with one charge each")
    if spread_s < 0:
        raise ValueError("the spread cannot be negative")
    offsets, weights = np.polynomial.hermite_e.hermegauss(nodes)
    weights = weights / weights.sum()
    points = (phases[:, None] + spread_s * offsets[None, :]).ravel()
    mass = np.broadcast_to(weights, (phases.size, nodes)).ravel() / phases.size
    if points.min() < curve_phase_s[0] or points.max() > curve_phase_s[-1]:
        raise ValueError("the distribution reaches beyond the charge curve")
    charge = np.interp(points, curve_phase_s, curve_charge_c)
    mean = np.sum(mass * points)
    variance = np.sum(mass * (points - mean) ** 2)
    if variance <= (1e-15) ** 2:
        raise ValueError("the distribution has no spread to read a gain over")
    return float(np.sum(mass * (points - mean) * (charge - np.sum(mass * charge))) / variance)


def reference_spur_dbc(fundamental_c, rate_hz, impedance_ohm, kvco_hz_v):
    """Reference spur in dBc from the complex fundamental of one period's pump charge
    (integral of i e^(-j w t) over a period, in C).

    The pump current's component at the rate has an amplitude of 2 |fundamental| times the rate; across
    the filter it moves vctrl, and a tone of amplitude a in vctrl gives a phase of kvco a / rate.
    """
    if not (rate_hz > 0 and kvco_hz_v > 0) or not np.isfinite(fundamental_c) or not np.isfinite(impedance_ohm):
        raise ValueError("the reference spur needs a finite charge, impedance and positive gain and rate")
    ripple = 2 * abs(fundamental_c) * rate_hz * abs(impedance_ohm)
    beta = kvco_hz_v * ripple / rate_hz
    return max(20 * math.log10(beta / 2) if beta > 0 else FLOOR_DBC, FLOOR_DBC)
