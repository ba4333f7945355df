import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

from polfrac import blocks as measured
from polfrac import cosim, noise
from polfrac import loop_figures as figures
from polfrac.model import BANDS, PUMP_CODES

LOWEST_HZ, HIGHEST_HZ = 4.35e9, 4.56e9
WINDOW_V = (0.30, 0.85)
CHANNEL_STEP_HZ = 0.25e6
# worst static offset of the mismatch run: pfdcp_mc bench, 20 fixed-seed samples at tt, schematic (5.5 ps)
MISMATCH_OFFSET_S = 5.5e-12
# the sweep's runs start with the regulator settled; the lock-time runs keep its measured start-up
SWEEP_REGULATOR_S = 0.2e-6
SWEEP_REGULATOR_CYCLES = 40
# cycles from reset to the spur record: calibration, acquisition and LMS from the preset
SWEEP_LEAD_CYCLES = 3000
LOCK_CYCLES = 6000
NEAR_INTEGER = (29.0031, 29.9969, 30.0031)
# fractional offsets of 100 kHz and below, above and below an integer
SMALL_OFFSETS_HZ = ((30, 100e3), (30, -50e3))
WINDOW_END_V = (0.31, 0.84)
MIDDLE_N = 29.6875
LOCK_CHANNELS = ((29, 0.0), (29, 0.6875), (30, 0.4))
BANDWIDTH_LIMITS_HZ = (1e3, 1e9)
CONTROL_BAND_OVERRIDE = 1 << 4
FRACTION_ONE = 1 << cosim.FRACTION_BITS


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
    """Unity-gain frequency and margin at a channel with the curve's gain over in-lock errors about its lock point."""
    phases, charges = charge_curve(blocks, target.vctrl, target.icp)
    centre = lock_phase(blocks, target.vctrl, target.icp)
    gain = figures.detector_gain(centre + np.asarray(deviations), phases, charges, spread_s)

    def loop(f):
        impedance = figures.filter_impedance(f, blocks.r_ohm, blocks.c1_f, blocks.c2_f, blocks.r3_ohm, blocks.c3_f)
        return figures.loop_gain(f, gain, impedance, target.kvco(blocks), target.division)

    unity, margin = figures.crossover(loop, *BANDWIDTH_LIMITS_HZ)
    return unity, margin, gain


# runs of the logic in Icarus

def sweep_steps(blocks, division, reference, band=None, cycles=SWEEP_LEAD_CYCLES):
    integer, fraction = words(division)
    registers = [(cosim.REGULATOR_WAIT, SWEEP_REGULATOR_CYCLES)]
    steps = cosim.start_steps(blocks, integer, fraction, registers=registers, reference=reference)
    if band is not None:
        # the control word goes last in start_steps; the band is forced before it
        steps[-1:-1] = [{"do": "write", "addr": cosim.OVERRIDE, "data": band}]
        steps[-1]["data"] = cosim.CONTROL_RUN | CONTROL_BAND_OVERRIDE
    steps.append({"do": "run", "cycles": cycles})
    return steps


def record_length(offset_hz, rate_hz):
    """Samples that resolve a tone at offset_hz, as a power of two."""
    least = (figures.WINDOW_HALF_WIDTH + 1) * rate_hz / abs(offset_hz)
    return 1 << max(12, math.ceil(math.log2(least)))


def sweep_cases(blocks, reference, folder):
    """Channels of the fractional sweep, each a case of the co-simulation with its own blocks."""
    sweep = []
    quiet = dataclasses.replace(blocks, regulator_start_s=SWEEP_REGULATOR_S)

    def add(name, division, variant, band=None):
        fraction = division - int(division)
        offset = min(fraction, 1 - fraction) * blocks.reference_hz
        count = record_length(offset, blocks.reference_hz)
        path = Path(folder).resolve() / f"blocks_{name}.json"
        variant.save(path)
        sweep.append({"name": name, "division": division, "record": count, "band": band,
                      "case": {"name": name, "blocks": str(path),
                               "steps": sweep_steps(variant, division, reference, band, SWEEP_LEAD_CYCLES + count)}})

    for division in NEAR_INTEGER:
        add(f"n{division:.4f}", division, quiet)
    for integer, offset in SMALL_OFFSETS_HZ:
        add(f"offset{offset / 1e3:+.0f}k", integer + offset / blocks.reference_hz, quiet)
    # the middle channel's band, forced, at each end of the window, with the mismatch either way
    band = search_band(blocks, MIDDLE_N * blocks.reference_hz)
    for end, division in zip(("low", "high"), window_ends(blocks, band)):
        for sign, offset in (("plus", MISMATCH_OFFSET_S), ("minus", -MISMATCH_OFFSET_S)):
            add(f"{end}_{sign}", division, with_mismatch(quiet, offset), band)
    return sweep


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
    gain = np.asarray(trace["gain"][tail]) / 16
    return level, offset, errors, {"band": int(trace["band"][-1]), "icp": int(trace["icp"][-1]),
                                   "vctrl": float(np.mean(trace["vctrl_v"][tail])), "gain": float(np.mean(gain)),
                                   "gain_span": float(np.ptp(gain)), "trim": int(trace["trim"][-1])}


def lock_case(blocks, integer, fraction, reference):
    steps = cosim.start_steps(blocks, integer, fraction, reference=reference)
    steps.append({"do": "run", "cycles": LOCK_CYCLES, "until": "lock"})
    return {"name": f"lock_{integer}_{fraction:.4f}", "steps": steps}


# the bench

def jitter(settings, blocks, middle, folder, problems):
    """Jitter estimate at the middle channel; returns it in seconds, or None."""
    try:
        sources = noise.sources(settings, blocks, middle)
        estimate = noise.integrate_blocks(sources, blocks, middle.band, middle.vctrl, middle.division, middle.icp)
    except (noise.SimulationError, ValueError) as error:
        problems.append(f"jitter: {error}")
        return None
    for name, value in estimate.jitter_ps.items():
        if name != "total":
            say(f"jitter_{name}_ps", value)
    print(f"jitter at {middle.label()}: an estimate from .noise and the oscillator's impulse sensitivity, "
          "integrated 10 kHz to 75 MHz through the closed loop; ngspice's devices are silent in transient")
    say("jitter_ps", estimate.jitter_ps["total"])
    noise.plot(folder / "noise.png", estimate)
    return estimate.jitter_ps["total"] * 1e-12


def logic_runs(blocks, reference, folder, problems, lock_channels=LOCK_CHANNELS):
    """Lock from reset and the fractional sweep in Icarus; prints lock_time_us and frac_spur_dbc, returns the
    in-lock errors of each sweep run about their mean."""
    sweep = sweep_cases(blocks, reference, folder)
    cases = [lock_case(blocks, integer, fraction, reference) for integer, fraction in lock_channels]
    cases += [item["case"] for item in sweep]
    records, _ = cosim.run(cases, folder / "cosim", blocks=blocks)

    times = {}
    for record, (integer, fraction) in zip(records[:len(lock_channels)], lock_channels):
        trace = record["trace"]
        index = cosim.lock_cycle(trace)
        name = f"N {integer + fraction:.4f}"
        if record["error"] or index is None or np.any(trace["cal_fail"]):
            problems.append(f"lock from reset at {name}: no lock in {LOCK_CYCLES} cycles ({record['error']})")
            continue
        times[name] = (index + 1) * cosim.CYCLE_S * 1e6
        print(f"lock from reset at {name}: {times[name]:.2f} us, band {int(trace['band'][index])}, icp {int(trace['icp'][index])}")
    if len(times) == len(lock_channels):
        name, value = figures.worst(times)
        print(f"lock time, worst at {name}, regulator start-up of {blocks.regulator_start_s * 1e6:.1f} us in the model")
        say("lock_time_us", value)

    spurs, deviations = {}, {"integer": np.zeros(1)}
    for record, item in zip(records[len(lock_channels):], sweep):
        try:
            level, offset, errors, state = spur_of(record, item, blocks)
        except (BenchError, ValueError) as error:
            problems.append(f"fractional spur: {error}")
            continue
        spurs[item["name"]] = level
        deviations[item["name"]] = errors - np.mean(errors)
        print(f"fractional spur {item['name']}: N {item['division']:.6f} {level:.2f} dBc at {offset / 1e3:.1f} kHz; "
              f"band {state['band']} vctrl {state['vctrl']:.3f} V icp {state['icp']} gain {state['gain']:.2f} "
              f"(span {state['gain_span']:.2f}) mean error {np.mean(errors) * 1e12:.2f} ps rms {np.std(errors) * 1e12:.2f} ps")
    if len(spurs) == len(sweep):
        name, value = figures.worst(spurs)
        print(f"fractional spur, worst at {name}, after LMS in the logic's RTL, with the corner's DTC curve")
        say("frac_spur_dbc", value)
    return deviations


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
                found = [bandwidth(blocks, target, errors, spread) for errors in deviations.values()]
                low_bw[name] = min(item[0] for item in found) / 1e6
                high_bw[name] = max(item[0] for item in found) / 1e6
                margins[name] = min(item[1] for item in found)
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
        name, value = figures.worst(low_bw, larger=False)
        print(f"lowest bandwidth at {name}")
        say("bw_mhz", value)
        name, value = figures.worst(high_bw)
        print(f"highest bandwidth at {name}")
        say("bw_mhz", value)
        name, value = figures.worst(margins, larger=False)
        print(f"least margin at {name}")
        say("pm_deg", value)
    if spurs and edges and len(references) == len(edges):
        name, value = figures.worst(references)
        print(f"reference spur, worst at {name}, with the mismatch run's offset either way")
        say("ref_spur_dbc", value)


def main():
    started = cpu_seconds()
    settings = measured.environment()
    folder = Path(settings["dir"])
    problems = []
    print(f"model bench at {settings['corner']}: blocks measured on transistors at the corner, loop figures from the model")

    blocks, extra = measured.measure_all(settings, folder)
    blocks.save(folder / "blocks.json")
    say("measure_cpu_s", cpu_seconds() - started)
    levels = cosim.hold_levels(blocks)
    reference = cosim.kvco_reference(blocks)
    middle = channel(blocks, MIDDLE_N * blocks.reference_hz, levels, reference)

    mark = cpu_seconds()
    spread = jitter(settings, blocks, middle, folder, problems)
    say("noise_cpu_s", cpu_seconds() - mark)

    mark = cpu_seconds()
    deviations = logic_runs(blocks, reference, folder, problems)
    say("logic_cpu_s", cpu_seconds() - mark)

    loop_figures(blocks, extra, levels, reference, deviations, spread, problems)
    say("cpu_s", cpu_seconds() - started)
    for problem in problems:
        print(f"error: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measured.BenchError, BenchError, noise.SimulationError) as error:
        sys.exit(f"model bench: {error}")
