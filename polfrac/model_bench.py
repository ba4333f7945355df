import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

from polfrac import blocks as measured
from polfrac import cosim, noise
from polfrac import loop_figures as figures
from polfrac.model import BANDS, PUMP_CODES, Blocks

LOWEST_HZ, HIGHEST_HZ = 4.35e9, 4.56e9
WINDOW_V = (0.30, 0.85)
CHANNEL_STEP_HZ = 0.25e6
# the reference spur's mismatch either way, at static_phase_error's limit
MISMATCH_OFFSET_S = 25e-12
# the sweep's window-end cases put the lock point before trim this far either side of the sign's threshold
TRIM_OFFSET_S = 25e-12
# the sweep's runs start with the regulator settled; the lock-time runs keep its measured start-up
SWEEP_REGULATOR_S = 0.2e-6
SWEEP_REGULATOR_CYCLES = 40
# A sweep run's lead ends when the first of these outputs rises, and its spur record follows at once; a
# lead that ends on another output than cal_done (locked, calibration incomplete) fails the run.
SWEEP_STOP = ("cal_done", "cal_incomplete")
# cap of the lead from reset: cal_done waits for the background LMS to settle, which on a channel 50 kHz
# from an integer takes a few residue ramps of 3000 cycles; over the sweep it rose by cycle 24009 at tt
# (offset -50 kHz), from the reset preset with 40 cycles of regulator wait. The cap keeps twice that: with
# the DTC fault's step at code 512 cal_done came at 36010 at ss_hot, and a cap of 36000 left that corner
# without a spur figure, so the fault went uncaught. A run whose cal_done has not risen by the cap fails.
SWEEP_LEAD_CYCLES = 48000
LOCK_CYCLES = 6000
NEAR_INTEGER = (29.0031, 29.9969, 30.0031)
# fractional offsets of 100 kHz and below, above and below an integer
SMALL_OFFSETS_HZ = ((30, 100e3), (30, -50e3))
WINDOW_END_V = (0.31, 0.84)
# a drift of one millisecond from tt to ss_hot after lock, across the window; its spur record follows
DRIFT_S = 1e-3
# the drift case reads the gain at the drift's end, in LMS's tracking lag, and again this long after it
DRIFT_SETTLE_S = 100e-6
# the perturbation of tt for ss_hot where ss_hot's blocks are not to hand: the charge curve's zero moves
# 35 ps a volt of vctrl (design review W2), the DTC's step by the dtc bench's range at ss_hot over tt
# (751.1 and 471.4 ps, schematic)
DRIFT_OFFSET_S_PER_V = 35e-12
DRIFT_DTC_RATIO = 751.1 / 471.4
# seq state IDLE, left when the regulator's wait is over
IDLE_STATE = 0
MIDDLE_N = 29.6875
LOCK_CHANNELS = ((29, 0.0), (29, 0.6875), (30, 0.4))
BANDWIDTH_LIMITS_HZ = (1e3, 1e9)
CURVE_RESOLUTION_S = 2e-12
CONTROL_BAND_OVERRIDE = 1 << 4
FRACTION_ONE = 1 << cosim.FRACTION_BITS
# the LMS gain register's fractional bits
GAIN_FRACTION_BITS = 4


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# channels, as the logic chooses them

def search_band(blocks, hz):
    """The band that band search keeps: the one nearest the channel with vctrl held at the window centre."""
    return int(np.argmin([abs(blocks.frequency(band, blocks.hold_mid_v) - hz) for band in range(BANDS)]))


def pump_code(blocks, band, levels, reference):
    """The pump code that the gain measurement sets: (8 + code) times the count difference nearest 16 times the reference."""
    count_hz = 4 * blocks.reference_hz / cosim.WINDOW_CYCLES
    low, high = levels
    difference = math.floor(blocks.frequency(band, high) / count_hz) - math.floor(blocks.frequency(band, low) / count_hz)
    if not 0 < difference <= 255:
        raise BenchError(f"band {band} gives a count difference of {difference}")
    errors = [abs((8 + code) * difference - 16 * reference) for code in range(PUMP_CODES)]
    return int(np.argmin(errors))


@dataclasses.dataclass
class Channel:
    output_hz: float
    band: int
    vctrl: float
    icp: int

    def kvco(self, blocks):
        return blocks.kvco(self.band, self.vctrl)

    @property
    def division(self):
        return self.output_hz / measured.REFERENCE_HZ

    def label(self):
        return f"N {self.division:.5f} band {self.band} vctrl {self.vctrl:.3f} V icp {self.icp}"


def channel(blocks, hz, levels, reference, band=None):
    band = search_band(blocks, hz) if band is None else band
    return Channel(hz, band, blocks.vctrl_for(band, hz), pump_code(blocks, band, levels, reference))


def band_edges(blocks, levels, reference):
    """The lowest and highest channel of every band that serves one."""
    grid = np.arange(LOWEST_HZ, HIGHEST_HZ + CHANNEL_STEP_HZ / 2, CHANNEL_STEP_HZ)
    chosen = np.array([search_band(blocks, hz) for hz in grid])
    found = []
    for band in np.unique(chosen):
        served = grid[chosen == band]
        for hz in sorted({served[0], served[-1]}):
            found.append(channel(blocks, hz, levels, reference, int(band)))
    return found


def window_ends(blocks, band):
    """Channels of a band just inside each end of the tuning window, to a ten-thousandth of the reference."""
    ends = []
    for vctrl in WINDOW_END_V:
        division = round(blocks.frequency(band, vctrl) / blocks.reference_hz, 4)
        if not LOWEST_HZ <= division * blocks.reference_hz <= HIGHEST_HZ:
            raise BenchError(f"band {band} at {vctrl} V runs outside the channels")
        ends.append(division)
    return ends


def words(division):
    integer = int(division)
    return integer, min(round((division - integer) * FRACTION_ONE), FRACTION_ONE - 1)


# detector

def with_mismatch(blocks, offset_s):
    """The blocks with a pump mismatch that moves lock by offset_s: a constant charge a period, added to the curve."""
    icp = (blocks.icp_up_a + blocks.icp_dn_a) / 2
    return dataclasses.replace(blocks, charge_c=np.asarray(blocks.charge_c) - icp * offset_s)


def placed(blocks, vctrl, icp, target_s, rounds=40):
    """The blocks with the charge curve shifted so that lock before trim sits at target_s at a vctrl and pump code.

    The curve's slope exceeds Icp, so the shift is found by repeating the correction.
    """
    offset = 0.0
    for _ in range(rounds):
        moved = with_mismatch(blocks, offset)
        error = target_s - lock_phase(moved, vctrl, icp)
        if abs(error) < 0.01e-12:
            return moved, offset
        offset += error
    raise BenchError(f"lock at {target_s * 1e12:.2f} ps: {error * 1e12:.3f} ps left after {rounds} rounds")


def charge_curve(blocks, vctrl, icp):
    """The charge curve at the measured phases, at a vctrl and pump code."""
    phases = np.asarray(blocks.charge_phase_s, float)
    return phases, np.array([blocks.charge(phase, vctrl, icp) for phase in phases])


def lock_phase(blocks, vctrl, icp):
    """Phase at which a period's charge cancels the leakage, the crossing nearest zero of the curve at vctrl."""
    phases, charges = charge_curve(blocks, vctrl, icp)
    _, _, leakage = blocks.pump_currents(vctrl)
    values = charges + leakage / blocks.reference_hz
    crossing = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if crossing.size == 0:
        raise BenchError(f"no zero-charge point at vctrl {vctrl:.3f} V")
    index = crossing[np.argmin(np.abs(phases[crossing]))]
    share = values[index] / (values[index] - values[index + 1])
    return float(phases[index] + share * (phases[index + 1] - phases[index]))


def reference_spur(blocks, fundamentals, target, offset_s):
    """Reference spur at a channel with a pump mismatch that moves lock by offset_s.

    The curve's fundamental is read at the lock point; the charge that the mismatch and the currents'
    change with vctrl add, beyond the curve measured at the hold centre, is delivered at the edge.
    """
    skewed = with_mismatch(blocks, offset_s)
    scale = blocks.pump_scale[target.icp] / blocks.pump_scale[8]
    phase = lock_phase(skewed, target.vctrl, target.icp)
    measured_charge = np.interp(phase, blocks.charge_phase_s, blocks.charge_c) * scale
    fundamental = (np.interp(phase, blocks.charge_phase_s, fundamentals.real)
                   + 1j * np.interp(phase, blocks.charge_phase_s, fundamentals.imag)) * scale
    fundamental += skewed.charge(phase, target.vctrl, target.icp) - measured_charge
    impedance = figures.filter_impedance(blocks.reference_hz, blocks.r_ohm, blocks.c1_f, blocks.c2_f, blocks.r3_ohm, blocks.c3_f)
    return figures.reference_spur_dbc(complex(fundamental), blocks.reference_hz, complex(impedance), target.kvco(blocks))


def bandwidth(blocks, target, deviations, spread_s):
    """Unity-gain frequency and margin at a channel with the curve's gain over in-lock errors about the trimmed
    lock point, the sign's threshold, where the offset trim holds the loop."""
    phases, charges = charge_curve(blocks, target.vctrl, target.icp)
    centre = blocks.sign_threshold_s
    # the measured curve wiggles by about 0.5 ps times Icp over 2 to 3 ps (the pump's replica loop rings
    # through the charge deck's slots), so no slope is read over a narrower spread than the curve resolves
    gain = figures.detector_gain(centre + np.asarray(deviations), phases, charges, max(spread_s, CURVE_RESOLUTION_S))

    def loop(f):
        impedance = figures.filter_impedance(f, blocks.r_ohm, blocks.c1_f, blocks.c2_f, blocks.r3_ohm, blocks.c3_f)
        return figures.loop_gain(f, gain, impedance, target.kvco(blocks), target.division)

    unity, margin = figures.crossover(loop, *BANDWIDTH_LIMITS_HZ)
    return unity, margin, gain


# runs of the logic in Icarus

def sweep_steps(blocks, division, band=None, cycles=SWEEP_LEAD_CYCLES, record=0, stop=SWEEP_STOP):
    """Reset, the channel and a short regulator wait, then a lead of up to cycles that the first of the stop
    outputs to rise ends, and the record; with no stop outputs the lead runs whole. The gain preset and the
    oscillator gain reference stay at the registers' reset values."""
    integer, fraction = words(division)
    registers = [(cosim.REGULATOR_WAIT, SWEEP_REGULATOR_CYCLES)]
    steps = cosim.start_steps(blocks, integer, fraction, registers=registers)
    if band is not None:
        # the control word goes last in start_steps; the band is forced before it
        steps[-1:-1] = [{"do": "write", "addr": cosim.OVERRIDE, "data": band}]
        steps[-1]["data"] = cosim.CONTROL_RUN | CONTROL_BAND_OVERRIDE
    if stop:
        steps.append({"do": "run", "cycles": cycles, "until": list(stop), "then": record})
    else:
        steps.append({"do": "run", "cycles": cycles + record})
    return steps


def record_length(offset_hz, rate_hz):
    """Samples that resolve a tone at offset_hz, as a power of two."""
    least = (figures.WINDOW_HALF_WIDTH + 1) * rate_hz / abs(offset_hz)
    return 1 << max(12, math.ceil(math.log2(least)))


def sweep_cases(blocks, reference, folder, levels=None):
    """Channels of the fractional sweep, each a case of the co-simulation with its own blocks.

    The window-end cases hold the middle channel's band at each end of the tuning window, with the lock
    point before trim placed TRIM_OFFSET_S either side of the sign's threshold.
    """
    sweep = []
    quiet = dataclasses.replace(blocks, regulator_start_s=SWEEP_REGULATOR_S)
    levels = cosim.hold_levels(blocks) if levels is None else levels

    def add(name, division, variant, band=None, placed_at=None):
        fraction = division - int(division)
        offset = min(fraction, 1 - fraction) * blocks.reference_hz
        count = record_length(offset, blocks.reference_hz)
        path = Path(folder).resolve() / f"blocks_{name}.json"
        variant.save(path)
        sweep.append({"name": name, "division": division, "record": count, "band": band, "blocks": variant,
                      "placed_at": placed_at,
                      "case": {"name": name, "blocks": str(path),
                               "steps": sweep_steps(variant, division, band, SWEEP_LEAD_CYCLES, count)}})

    for division in NEAR_INTEGER:
        add(f"n{division:.4f}", division, quiet)
    for integer, offset in SMALL_OFFSETS_HZ:
        add(f"offset{offset / 1e3:+.0f}k", integer + offset / blocks.reference_hz, quiet)
    band = search_band(blocks, MIDDLE_N * blocks.reference_hz)
    for end, division in zip(("low", "high"), window_ends(blocks, band)):
        target = channel(blocks, division * blocks.reference_hz, levels, reference, band)
        for sign, side in (("plus", 1), ("minus", -1)):
            at = blocks.sign_threshold_s + side * TRIM_OFFSET_S
            variant, _ = placed(quiet, target.vctrl, target.icp, at)
            add(f"{end}_{sign}", division, variant, band, at)
    return sweep


def signed_trim(raw, bits=measured.TRIM_BITS):
    raw = int(raw)
    return raw - (1 << bits) if raw >= 1 << bits - 1 else raw


def first_high(values):
    high = np.flatnonzero(np.asarray(values))
    return int(high[0]) if high.size else None


def gain_error_pct(gain_codes, codes):
    """Gap between the gain that LMS holds and the codes in one oscillator period, in percent of the latter."""
    if not codes > 0:
        raise BenchError(f"codes per period {codes} is not positive")
    return 100 * abs(gain_codes - codes) / codes


def lead_end(record, item):
    """The cycle at which cal_done ended a sweep run's lead; a lead that ran to its cap, or that another stop
    output ended, fails the run."""
    if record["error"]:
        raise BenchError(f"{item['name']}: {record['error']}")
    marks = record.get("marks", {})
    if "cal_done" in marks:
        return int(marks["cal_done"])
    others = {name: marks[name] for name in SWEEP_STOP if name in marks}
    if others:
        raise BenchError(f"{item['name']}: the lead ended on " + ", ".join(f"{name} at cycle {cycle}" for name, cycle in others.items())
                         + ", not cal_done")
    raise BenchError(f"{item['name']}: cal_done never rose in the lead of {SWEEP_LEAD_CYCLES} cycles")


def calibration_of(record, item):
    """When cal_done rose, the gain error there and at the run's end, and the trim's residual over the record.

    The residual is the mean in-lock phase error less the sign's threshold; a run whose cal_done never
    rose, or rose inside the record, fails.
    """
    trace = record["trace"]
    if record["error"]:
        raise BenchError(f"{item['name']}: {record['error']}")
    done = first_high(trace["cal_done"])
    count = item["record"]
    cycles = len(trace["cal_done"])
    if done is None:
        raise BenchError(f"{item['name']}: cal_done never rose in {cycles} cycles")
    if done >= cycles - count:
        raise BenchError(f"{item['name']}: cal_done rose at cycle {done}, after the run-in of {cycles - count}")
    integer, fraction = words(item["division"])
    codes = cosim.codes_per_period(item["blocks"], integer, fraction)
    gain = np.asarray(trace["gain"], float) / (1 << GAIN_FRACTION_BITS)
    at_done, at_end = gain_error_pct(gain[done], codes), gain_error_pct(gain[-1], codes)
    errors = np.asarray(trace["phase_error_s"][-count:], float)
    if not np.all(np.isfinite(errors)):
        raise BenchError(f"{item['name']}: a period of the record has no detector pair")
    return {"cal_done": done, "active": first_high(np.asarray(trace["state"]) != IDLE_STATE), "codes": codes,
            "gain_done": float(gain[done]), "gain_end": float(gain[-1]), "gain_error_pct": max(at_done, at_end),
            "residual_s": float(np.mean(errors)) - item["blocks"].sign_threshold_s}


def spur_of(record, item, blocks):
    """Worst fractional spur of a sweep run over its record, after calibration and LMS, and its in-lock errors."""
    trace = record["trace"]
    if record["error"]:
        raise BenchError(f"{item['name']}: {record['error']}")
    count = item["record"]
    if len(trace["lock"]) < count + 100:
        raise BenchError(f"{item['name']}: the run stopped after {len(trace['lock'])} cycles")
    tail = slice(-count, None)
    if not np.all(trace["lock"][tail]) or np.any(trace["cal_fail"]):
        raise BenchError(f"{item['name']}: not locked over the spur record (cal_fail {bool(np.any(trace['cal_fail']))})")
    integer, fraction = words(item["division"])
    channel_hz = (integer + fraction / FRACTION_ONE) * blocks.reference_hz
    phase = figures.output_phase(trace["output_cycles"][tail], channel_hz, blocks.reference_hz)
    offsets = figures.fractional_offsets(fraction / FRACTION_ONE, blocks.reference_hz, count)
    level, offset = figures.worst_tone(phase, offsets, blocks.reference_hz)
    errors = np.asarray(trace["phase_error_s"][tail], float)
    if not np.all(np.isfinite(errors)):
        raise BenchError(f"{item['name']}: a period of the record has no detector pair")
    gain = np.asarray(trace["gain"][tail]) / (1 << GAIN_FRACTION_BITS)
    return level, offset, errors, {"band": int(trace["band"][-1]), "icp": int(trace["icp"][-1]),
                                   "vctrl": float(np.mean(trace["vctrl_v"][tail])), "gain": float(np.mean(gain)),
                                   "gain_span": float(np.ptp(gain)), "trim": signed_trim(trace["trim"][-1])}


def lock_case(blocks, integer, fraction):
    """From reset with only the channel written, to lock."""
    steps = cosim.start_steps(blocks, integer, fraction)
    steps.append({"do": "run", "cycles": LOCK_CYCLES, "until": "lock"})
    return {"name": f"lock_{integer}_{fraction:.4f}", "steps": steps}


# the bench

def jitter(settings, blocks, middle, folder, problems):
    """Jitter estimate at the middle channel; returns it in seconds and the time-domain noise figures, or None and {}."""
    try:
        sources = noise.sources(settings, blocks, middle)
        estimate = noise.integrate_blocks(sources, blocks, middle.band, middle.vctrl, middle.division, middle.icp)
        coefficients = noise.time_domain(sources)
    except (noise.SimulationError, ValueError, KeyError) as error:
        problems.append(f"jitter: {error}")
        return None, {}
    for name, value in estimate.jitter_ps.items():
        if name != "total":
            say(f"jitter_{name}_ps", value)
    largest = (1 << measured.TRIM_BITS - 1) - 1
    print(f"trim noise ungated, at codes +-{largest}, pump code {middle.icp} and vcp {middle.vctrl:.3f} V, where it "
          f"carries {sources.notes['trim_plus_a'] * 1e6:.3f} and {sources.notes['trim_minus_a'] * 1e6:.3f} uA into vcp; "
          "its share is of the jitter's variance")
    say("jitter_trim_share_pct", 100 * (estimate.jitter_ps["trim"] / estimate.jitter_ps["total"]) ** 2)
    print(f"jitter at {middle.label()}: an estimate from .noise and the oscillator's impulse sensitivity, "
          "integrated 10 kHz to 75 MHz through the closed loop; ngspice's devices are silent in transient")
    say("jitter_ps", estimate.jitter_ps["total"])
    noise.plot(folder / "noise.png", estimate)
    return estimate.jitter_ps["total"] * 1e-12, coefficients


def print_detector(blocks, extra):
    """The pump's reference current from the regulator, the sign's threshold and the trim's current a code, as the
    charge and pump decks measured them, and the reset event's window."""
    say("pump_reference_ua", extra["pump_reference_a"] * 1e6)
    say("sign_threshold_ps", blocks.sign_threshold_s * 1e12)
    if "sign_threshold_step_s" in extra:
        print(f"sign threshold read midway between ramp steps {extra['sign_threshold_step_s'] * 1e12:.2f} ps apart")
    say("trim_step_na", blocks.trim_step_a * 1e9)
    for label, value in zip(("plus", "minus"), extra["trim_singles_a"]):
        say(f"trim_single_{label}_na", value * 1e9)
    for vcp, value in extra["trim_ends_a"].items():
        say(f"trim_step_{vcp * 1000:.0f}mv_na", value * 1e9)
    low, high = blocks.event_window_s
    say("event_window_low_ps", low * 1e12)
    say("event_window_high_ps", high * 1e12)
    if "event_skew_s" in extra:
        reads = " ".join(f"{skew * 1e12:+.0f}:{int(hit)}" for skew, hit in zip(extra["event_skew_s"], extra["event_hits"]))
        print(f"reset event at the next rising edge of ref, phase (ps) and hit of each slot: {reads}")


def logic_runs(blocks, reference, folder, problems, lock_channels=LOCK_CHANNELS, levels=None):
    """Lock from reset and the fractional sweep in Icarus; prints lock_time_us, frac_spur_dbc, lms_gain_error_pct,
    trim_residual_ps and cal_time_us. Returns the in-lock errors of each sweep run about their mean, and the
    channel of each lock run with the band and pump code that the logic chose."""
    sweep = sweep_cases(blocks, reference, folder, levels)
    cases = [lock_case(blocks, integer, fraction) for integer, fraction in lock_channels]
    cases += [item["case"] for item in sweep]
    records, _ = cosim.run(cases, folder / "cosim", blocks=blocks)

    times, waits, locked = {}, [], {}
    for record, (integer, fraction) in zip(records[:len(lock_channels)], lock_channels):
        trace = record["trace"]
        index = cosim.lock_cycle(trace)
        name = f"N {integer + fraction:.4f}"
        if record["error"] or index is None or np.any(trace["cal_fail"]):
            problems.append(f"lock from reset at {name}: no lock in {LOCK_CYCLES} cycles ({record['error']})")
            continue
        times[name] = (index + 1) * cosim.CYCLE_S * 1e6
        active = first_high(np.asarray(trace["state"]) != IDLE_STATE)
        if active is not None:
            waits.append(active)
        band, icp = int(trace["band"][index]), int(trace["icp"][index])
        hz = (integer + fraction) * blocks.reference_hz
        locked[name] = Channel(hz, band, blocks.vctrl_for(band, hz), icp)
        print(f"lock from reset at {name}: {times[name]:.2f} us, band {band}, icp {icp}")
    if len(times) == len(lock_channels):
        name, value = figures.worst(times)
        print(f"lock time, worst at {name}, regulator start-up of {blocks.regulator_start_s * 1e6:.1f} us in the model")
        say("lock_time_us", value)

    spurs, gains, residuals, cal_cycles, deviations = {}, {}, {}, {}, {"integer": np.zeros(1)}
    for record, item in zip(records[len(lock_channels):], sweep):
        name = item["name"]
        try:
            stopped = lead_end(record, item)
            level, offset, errors, state = spur_of(record, item, blocks)
            calibration = calibration_of(record, item)
            if calibration["cal_done"] != stopped:
                raise BenchError(f"{name}: cal_done first rose at cycle {calibration['cal_done']}, the lead ended at {stopped}")
        except (BenchError, ValueError) as error:
            problems.append(f"fractional sweep: {error}")
            continue
        spurs[name] = level
        gains[name] = calibration["gain_error_pct"]
        residuals[name] = abs(calibration["residual_s"]) * 1e12
        if calibration["active"] is not None:
            cal_cycles[name] = calibration["cal_done"] - calibration["active"]
        deviations[name] = errors - np.mean(errors)
        placed_at = "" if item["placed_at"] is None else f"; lock before trim {item['placed_at'] * 1e12:+.2f} ps"
        print(f"fractional spur {name}: N {item['division']:.6f} {level:.2f} dBc at {offset / 1e3:.1f} kHz; "
              f"band {state['band']} vctrl {state['vctrl']:.3f} V icp {state['icp']} gain {state['gain']:.2f} "
              f"(span {state['gain_span']:.2f}) mean error {np.mean(errors) * 1e12:.2f} ps rms {np.std(errors) * 1e12:.2f} ps")
        print(f"calibration {name}: cal_done at cycle {calibration['cal_done']}; gain {calibration['gain_done']:.2f} there, "
              f"{calibration['gain_end']:.2f} at the end, against {calibration['codes']:.2f} codes a period "
              f"({calibration['gain_error_pct']:.3f}%); trim {state['trim']}, residual {calibration['residual_s'] * 1e12:+.2f} ps"
              + placed_at)
    if len(spurs) == len(sweep):
        name, value = figures.worst(spurs)
        print(f"fractional spur, worst at {name}, after LMS from the reset preset in the logic's RTL, with the corner's DTC curve")
        say("frac_spur_dbc", value)
        name, value = figures.worst(gains)
        print(f"LMS gain error, worst at {name}, the worse of cal_done and the run's end")
        say("lms_gain_error_pct", value)
        name, value = figures.worst(residuals)
        print(f"trim residual, worst at {name}: mean phase error in lock from the sign's threshold "
              f"({blocks.sign_threshold_s * 1e12:+.2f} ps), trim step {blocks.trim_step_a * 1e9:.2f} nA at pump code 8")
        say("trim_residual_ps", value)
        if waits and len(cal_cycles) == len(sweep):
            name, value = figures.worst(cal_cycles)
            # the sweep waits SWEEP_REGULATOR_CYCLES for the regulator; the lock runs give the reset value's wait
            wait = int(np.max(waits))
            print(f"calibration time, worst at {name}: {value:.0f} cycles from the end of the regulator's wait, "
                  f"{wait} cycles of wait at the register's reset value; the sweep's lead ends at cal_done, "
                  f"capped at {SWEEP_LEAD_CYCLES} cycles")
            say("cal_time_us", (wait + value + 1) * cosim.CYCLE_S * 1e6)
        else:
            problems.append("cal_time_us: the lock runs gave no regulator wait, or a sweep run no start")
    return deviations, locked


def reset_loops(blocks, locked, runs, deviations, spread, problems):
    """Bandwidth and margin at the channel of each lock run from reset, with the band and pump code that the
    logic chose there; prints reset_bw_mhz, lowest and highest, and reset_pm_deg, once every one of the runs
    has a figure."""
    low_bw, high_bw, margins = {}, {}, {}
    if spread is None:
        problems.append("bandwidth from reset needs the jitter estimate's spread")
        return
    for name, target in locked.items():
        try:
            low_bw[name], high_bw[name], margins[name] = loop_span(blocks, target, deviations, spread)
        except (BenchError, ValueError) as error:
            problems.append(f"loop from reset at {name}: {error}")
            continue
        print(f"loop from reset at {name}, {target.label()}: {low_bw[name]:.3f} to {high_bw[name]:.3f} MHz, "
              f"margin {margins[name]:.1f} deg")
    if len(margins) != runs:
        problems.append(f"bandwidth from reset: {len(margins)} of {runs} lock runs gave a figure")
        return
    say_loops(low_bw, high_bw, margins, ("reset_bw_mhz", "reset_pm_deg"), " from reset")


def loop_span(blocks, target, deviations, spread):
    """Lowest and highest unity-gain frequency in MHz and least margin at a channel, over each run's in-lock errors."""
    found = [bandwidth(blocks, target, errors, spread) for errors in deviations.values()]
    return min(item[0] for item in found) / 1e6, max(item[0] for item in found) / 1e6, min(item[1] for item in found)


def say_loops(low_bw, high_bw, margins, names, label=""):
    """Prints the lowest and highest bandwidth as names[0] and the least margin as names[1], with where each is."""
    for values, larger, what, name in ((low_bw, False, "lowest bandwidth", names[0]), (high_bw, True, "highest bandwidth", names[0]),
                                       (margins, False, "least margin", names[1])):
        where, value = figures.worst(values, larger=larger)
        print(f"{what}{label} at {where}")
        say(name, value)


def loop_figures(blocks, extra, levels, reference, deviations, spread, problems, spurs=True):
    """Bandwidth, margin and, where spurs, reference spur at the ends of every band; prints bw_mhz, pm_deg and
    ref_spur_dbc."""
    edges = band_edges(blocks, levels, reference)
    fundamentals = extra.get("charge_fundamental_c")
    low_bw, high_bw, margins, references = {}, {}, {}, {}
    for target in edges:
        name = target.label()
        try:
            if spread is not None:
                low_bw[name], high_bw[name], margins[name] = loop_span(blocks, target, deviations, spread)
            if spurs and fundamentals is None:
                raise BenchError("the charge curve has no fundamental at the reference")
            if spurs:
                references[name] = max(reference_spur(blocks, np.asarray(fundamentals), target, offset)
                                       for offset in (0.0, MISMATCH_OFFSET_S, -MISMATCH_OFFSET_S))
        except (BenchError, ValueError) as error:
            problems.append(f"{name}: {error}")
        if name in margins:
            print(f"loop at {name}: {low_bw[name]:.3f} to {high_bw[name]:.3f} MHz, margin {margins[name]:.1f} deg"
                  + (f", reference spur {references[name]:.1f} dBc" if name in references else ""))
    if spread is None:
        problems.append("bandwidth and margin need the jitter estimate's spread")
    elif edges and len(margins) == len(edges):
        say_loops(low_bw, high_bw, margins, ("bw_mhz", "pm_deg"))
    if spurs and edges and len(references) == len(edges):
        name, value = figures.worst(references)
        print(f"reference spur, worst at {name}, with the mismatch run's offset either way")
        say("ref_spur_dbc", value)


def perturbed(blocks, offset_s_per_v=DRIFT_OFFSET_S_PER_V, dtc_ratio=DRIFT_DTC_RATIO):
    """ss_hot's blocks as a perturbation of tt's: the zero-charge point moved by offset_s_per_v a volt of vcp from the
    hold centre, through the up and down currents that conduct for on_time_s, and the DTC's step times dtc_ratio."""
    if not blocks.on_time_s > 0:
        raise BenchError("the perturbation needs the outputs' on time at zero phase")
    icp = (blocks.icp_up_a + blocks.icp_dn_a) / 2
    slope = cosim.detector_gain(blocks) * icp
    volts = np.asarray(blocks.pump_vctrl_v) - blocks.hold_mid_v
    # charge that moves lock by offset_s_per_v * volts on a curve of that slope
    difference = -slope * offset_s_per_v * volts / blocks.on_time_s
    delays = np.asarray(blocks.dtc_delay_s)
    return dataclasses.replace(blocks, corner=f"{blocks.corner} perturbed",
                               pump_up_a=np.asarray(blocks.pump_up_a) + difference / 2,
                               pump_dn_a=np.asarray(blocks.pump_dn_a) - difference / 2,
                               dtc_delay_s=delays[0] + dtc_ratio * (delays - delays[0]))


def drift_case(start, end, reference, folder, levels):
    """Lock and calibrate on start's blocks at the low end of the middle band's window, then blend into end's
    blocks over DRIFT_S while the oscillator moves so that vctrl crosses to the window's high end."""
    band = search_band(start, MIDDLE_N * start.reference_hz)
    division = window_ends(start, band)[0]
    hz = division * start.reference_hz
    shift = hz - end.frequency(band, WINDOW_END_V[1])
    lead = SWEEP_LEAD_CYCLES
    quiet = dataclasses.replace(start, regulator_start_s=SWEEP_REGULATOR_S)
    drifting = dataclasses.replace(quiet, drift={"blocks": dataclasses.replace(end, regulator_start_s=SWEEP_REGULATOR_S).record(),
                                                 "start_s": lead * cosim.CYCLE_S, "span_s": DRIFT_S,
                                                 "vco_shift_hz": shift})
    fraction = division - int(division)
    count = record_length(min(fraction, 1 - fraction) * start.reference_hz, start.reference_hz)
    drift_end = lead + round(DRIFT_S / cosim.CYCLE_S)
    settle = round(DRIFT_SETTLE_S / cosim.CYCLE_S)
    path = Path(folder).resolve() / "blocks_drift.json"
    drifting.save(path)
    final = dataclasses.replace(end, vco_hz=np.asarray(end.vco_hz) + shift)
    # the drift starts at a fixed cycle, so this lead runs whole
    steps = sweep_steps(drifting, division, band, drift_end, max(count, settle), stop=())
    return {"name": "drift", "division": division, "record": count, "band": band, "blocks": final, "placed_at": None,
            "start_vctrl": start.vctrl_for(band, hz), "end_vctrl": final.vctrl_for(band, hz),
            "drift_end": drift_end, "settle": settle, "cycles": drift_end + max(count, settle),
            "case": {"name": "drift", "blocks": str(path), "steps": steps}}


def drift_gains(record, item):
    """The gain that LMS holds in the drift case's last cycle of the drift and its settle time later, the
    record's part of the run that follows the drift (spur and residual), and a run of another length fails."""
    if record["error"]:
        raise BenchError(f"{item['name']}: {record['error']}")
    trace = record["trace"]
    cycles = len(trace["gain"])
    if cycles != item["cycles"]:
        raise BenchError(f"{item['name']}: the run gave {cycles} cycles, not {item['cycles']}")
    end, settled = item["drift_end"], item["drift_end"] + item["settle"]
    gain = np.asarray(trace["gain"], float) / (1 << GAIN_FRACTION_BITS)
    head = {"error": None, "trace": {name: values[:end + item["record"]] for name, values in trace.items()}}
    return float(gain[end - 1]), float(gain[settled - 1]), head


def drift(arguments):
    """The drift case from a model bench run's blocks at tt and, if given, at ss_hot; prints its figures."""
    if len(arguments) not in (1, 2):
        print("usage: python3 -m polfrac.model_bench drift TT_BLOCKS.json [SS_HOT_BLOCKS.json]")
        return 2
    started = cpu_seconds()
    start = Blocks.load(arguments[0])
    if len(arguments) == 2:
        end = Blocks.load(arguments[1])
        source = f"ss_hot's blocks from {arguments[1]}"
    else:
        end = perturbed(start)
        source = (f"tt's blocks perturbed: {DRIFT_OFFSET_S_PER_V * 1e12:.0f} ps a volt of vcp, "
                  f"DTC step times {DRIFT_DTC_RATIO:.3f}")
    folder = (Path("build") / "drift").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    levels = cosim.hold_levels(start)
    reference = cosim.reset_reference()
    item = drift_case(start, end, reference, folder, levels)
    print(f"drift at N {item['division']:.6f}, band {item['band']}: lock and calibration on {start.corner} "
          f"({arguments[0]}), then {DRIFT_S * 1e3:g} ms of blend into {source}; vctrl from {item['start_vctrl']:.3f} "
          f"to {item['end_vctrl']:.3f} V")
    records, _ = cosim.run([item["case"]], folder / "cosim", blocks=start)
    at_end, settled, head = drift_gains(records[0], item)
    level, offset, errors, state = spur_of(head, item, start)
    calibration = calibration_of(head, item)
    codes = calibration["codes"]
    print(f"drift end: vctrl {state['vctrl']:.3f} V, trim {state['trim']}; over the {item['record']} cycles after it "
          f"mean error {np.mean(errors) * 1e12:.2f} ps, spur at {offset / 1e3:.1f} kHz")
    print(f"gain {at_end:.2f} at the drift's end and {settled:.2f} {DRIFT_SETTLE_S * 1e6:g} us later, against "
          f"{codes:.2f} codes a period")
    say("drift_frac_spur_dbc", level)
    say("drift_lms_gain_error_pct", gain_error_pct(at_end, codes))
    say("drift_lms_gain_error_settled_pct", gain_error_pct(settled, codes))
    say("drift_trim_residual_ps", abs(calibration["residual_s"]) * 1e12)
    say("drift_cpu_s", cpu_seconds() - started)
    return 0


def main():
    started = cpu_seconds()
    settings = measured.environment()
    folder = Path(settings["dir"])
    problems = []
    print(f"model bench at {settings['corner']}: blocks measured on transistors at the corner, loop figures from the model")

    blocks, extra = measured.measure_all(settings, folder)
    blocks.save(folder / "blocks.json")
    say("measure_cpu_s", cpu_seconds() - started)
    print_detector(blocks, extra)
    levels = cosim.hold_levels(blocks)
    # the logic measures the oscillator's gain against the register's reset, one value for every corner
    reference = cosim.reset_reference()
    print(f"KVCO_REFERENCE {reference}, its reset; this corner's hold levels {levels[0]:.3f} and {levels[1]:.3f} V "
          f"and detector gain {cosim.detector_gain(blocks):.3f} give {cosim.reference_counts(blocks, levels):.2f} counts")
    middle = channel(blocks, MIDDLE_N * blocks.reference_hz, levels, reference)

    mark = cpu_seconds()
    spread, coefficients = jitter(settings, blocks, middle, folder, problems)
    say("noise_cpu_s", cpu_seconds() - mark)
    if coefficients:
        # the logic runs carry the estimate's reference, DTC and oscillator noise, flicker left out
        blocks = dataclasses.replace(blocks, **coefficients)
        blocks.save(folder / "blocks.json")
        print(f"logic runs with input jitter {blocks.input_jitter_s * 1e12:.3f} ps rms and oscillator "
              f"{blocks.vco_jitter_c_s:.3g} s of variance a second; the sign adds no noise of its own (no figure)")

    mark = cpu_seconds()
    deviations, locked = logic_runs(blocks, reference, folder, problems, levels=levels)
    say("logic_cpu_s", cpu_seconds() - mark)

    reset_loops(blocks, locked, len(LOCK_CHANNELS), deviations, spread, problems)
    loop_figures(blocks, extra, levels, reference, deviations, spread, problems)
    say("cpu_s", cpu_seconds() - started)
    for problem in problems:
        print(f"error: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(drift(sys.argv[2:]) if sys.argv[1:2] == ["drift"] else main())
    except (measured.BenchError, BenchError, noise.SimulationError) as error:
        sys.exit(f"model bench: {error}")
