import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from polfrac import cosim
from polfrac.model import Blocks

LOCK_LIMIT_US = 30.0
LOCK_CYCLES = 4 * 256
HOLD_CYCLES = 1500
# a run after a wrap closes within 20 cycles, and the gain shows its update one period later
RUN_REACH = 22
START_CYCLES = 5000
# a lock flag over a larger phase error than this is not lock
LOCKED_PHASE_S = 100e-12
FRACTION_ONE = 1 << cosim.FRACTION_BITS
FREQUENCY_TOLERANCE_HZ = 0.1e6
TRIM_WINDOW = 1024
TRIM_RESIDUE_S = 3e-12
# LMS holds the gain of a fractional channel within two codes, in sixteenths of a code
GAIN_TOLERANCE = 32
FRACTION_LIMIT = 0x666666


def channel(frequency_hz, blocks):
    """Integer and fractional word nearest a frequency."""
    ratio = frequency_hz / blocks.reference_hz
    integer = int(ratio)
    return integer, min(round((ratio - integer) * FRACTION_ONE), FRACTION_ONE - 1)


def ideal_gain(blocks, integer, fraction):
    """The DTC gain in sixteenths of a code that spans one oscillator period."""
    return 16 * cosim.gain_preset(blocks, integer, fraction)


def first_high(values):
    high = np.flatnonzero(np.asarray(values))
    return int(high[0]) if high.size else None


def clean_run_before(events, index):
    """Cycles with a reset event running up to (not including) index."""
    missed = np.flatnonzero(np.asarray(events[:index]) == 0)
    return index if missed.size == 0 else index - 1 - int(missed[-1])


def lock_problems(trace, start=0, limit_us=LOCK_LIMIT_US):
    """Lock within the limit from start, after four clean windows, on a small phase error."""
    lock = first_high(trace["lock"][start:])
    if lock is None:
        return ["no lock"], None
    lock += start
    problems = []
    time_us = (lock - start + 1) * cosim.CYCLE_S * 1e6
    if time_us > limit_us:
        problems.append(f"lock after {time_us:.1f} us")
    # events count from the loop's close; the flag shows in the period after the last one counted
    clean = clean_run_before(trace["reset_event"], lock)
    if "state" in trace:
        opened = np.flatnonzero(~np.isin(np.asarray(trace["state"][:lock]), (4, 5)))
        clean = min(clean, lock - (int(opened[-1]) + 1 if opened.size else 0))
    if clean < LOCK_CYCLES:
        problems.append(f"lock after {clean} cycles with a reset event, not {LOCK_CYCLES}")
    phase = np.asarray(trace["phase_error_s"][max(lock - 64, 0):lock])
    if phase.size == 0 or not np.all(np.abs(phase) < LOCKED_PHASE_S):
        problems.append(f"lock flag over a phase error of {np.nanmax(np.abs(phase)) * 1e12:.0f} ps")
    return problems, lock


def hold_problems(trace, start):
    """No loss of lock and no calibration failure from start to the end."""
    problems = []
    if not np.all(trace["lock"][start:]):
        problems.append(f"lock dropped {int(np.sum(trace['lock'][start:] == 0))} cycles after lock")
    if np.any(trace["lol"][start:]):
        problems.append("loss of lock flagged")
    if np.any(trace["cal_fail"]):
        problems.append("cal_fail")
    if not trace["cal_done"][-1]:
        problems.append("no cal_done")
    return problems


def settled_problems(trace, start):
    phase = np.asarray(trace["phase_error_s"][start:])
    worst = np.nanmax(np.abs(phase)) if phase.size else np.inf
    return [] if worst < LOCKED_PHASE_S else [f"phase error reaches {worst * 1e12:.0f} ps in lock"]


def frequency_problems(trace, blocks, integer, fraction):
    """The oscillator runs at the channel at the end."""
    wanted = (integer + cosim.fraction_word(fraction) / FRACTION_ONE) * blocks.reference_hz
    error = float(np.mean(trace["frequency_hz"][-64:])) - wanted
    return [] if abs(error) < FREQUENCY_TOLERANCE_HZ else [f"oscillator {error / 1e6:+.2f} MHz off the channel"]


def check_channel(record, blocks, integer, fraction, gain=None, converge=False):
    trace = record["trace"]
    problems, lock = lock_problems(trace)
    if lock is None:
        return problems
    problems += hold_problems(trace, lock)
    problems += settled_problems(trace, lock)
    problems += frequency_problems(trace, blocks, integer, fraction)
    closed = first_high(np.isin(trace["state"], (4, 5)))
    final = trace["gain"][-1]
    if final <= 0 or final >= (1 << 14) - 1:
        problems.append(f"gain at a rail ({final})")
    if fraction == 0 and np.any(trace["gain"][closed:] != trace["gain"][closed]):
        problems.append("gain moved on an integer channel")
    problems += update_problems(trace, closed)
    share = cosim.fraction_word(fraction) / FRACTION_ONE
    if 0.01 < share < 0.99 and abs(final - ideal_gain(blocks, integer, fraction)) > GAIN_TOLERANCE:
        problems.append(f"gain {final / 16:.1f} against {ideal_gain(blocks, integer, fraction) / 16:.1f}")
    if gain is not None:
        ideal = ideal_gain(blocks, integer, fraction)
        start_error = abs(16 * gain - ideal)
        end_error = abs(final - ideal)
        # near-integer channels wrap once in hundreds of cycles, so there the gain need only approach
        wanted = start_error / 2 if converge else start_error
        if end_error > max(wanted, 16):
            problems.append(f"gain {final / 16:.1f} against {ideal / 16:.1f} from a preset of {gain}")
    return problems


def update_problems(trace, start=0):
    """Gain changes after start only within a run's reach after a residue wrap."""
    changes = np.flatnonzero(np.diff(np.asarray(trace["gain"][start:]))) + 1 + start
    wraps = np.flatnonzero(np.asarray(trace["wrap"]))
    stray = [int(index) for index in changes
             if not np.any((wraps < index) & (wraps >= index - RUN_REACH))]
    return [f"{len(stray)} gain updates away from a wrap, the first at cycle {stray[0]}"] if stray else []


def check_bands(record, blocks, integer, fraction, bands):
    problems = check_channel(record, blocks, integer, fraction)
    trace = record["trace"]
    band = int(trace["band"][-1])
    if band not in bands:
        problems.append(f"band {band}, not one of {bands}")
    vctrl = float(trace["vctrl_v"][-1])
    if not 0.30 <= vctrl <= 0.85:
        problems.append(f"vctrl {vctrl:.3f} V outside the window")
    return problems


def check_relock(record, blocks):
    trace = record["trace"]
    problems, lock = lock_problems(trace)
    if lock is None:
        return problems
    shift_at, band, _ = record["shifts"][0]
    lost = first_high(trace["lol"][shift_at:])
    if lost is None:
        return problems + ["no loss of lock after the drift"]
    problems += lock_problems(trace, shift_at + lost, limit_us=LOCK_LIMIT_US)[0]
    final = int(trace["band"][-1])
    if final != band - 1:
        problems.append(f"relocked on band {final}, not {band - 1}")
    if np.any(trace["cal_fail"]):
        problems.append("cal_fail")
    return problems


def check_writes(record, blocks, integer, fraction):
    trace = record["trace"]
    problems, lock = lock_problems(trace)
    if lock is None:
        return problems
    problems += hold_problems(trace, lock)
    reads = {address: data for address, data, _ in record["read_back"][:4]}
    word = cosim.fraction_word(fraction)
    expected = {cosim.INTEGER: integer, cosim.FRACTION_HIGH: word >> 8, cosim.FRACTION_LOW: word & 0xFF}
    for address, data in expected.items():
        if reads.get(address) != data:
            problems.append(f"register {address} reads {reads.get(address)}, not {data}")
    status = reads.get(cosim.STATUS, 0)
    if not status & 0x10:
        problems.append("no channel error after refused writes")
    after = record["read_back"][4][1]
    if after & 0x10:
        problems.append("channel error not cleared")
    if int(trace["band"][-1]) != int(trace["band"][lock]):
        problems.append("band moved after a refused write")
    return problems


def check_failure(record, blocks, ever_locked=False):
    """cal_fail at the end with the loop held at the window centre; lock only where it may come first."""
    trace = record["trace"]
    problems = []
    if not trace["cal_fail"][-1]:
        problems.append("no cal_fail")
    if (np.any(trace["lock"]) and not ever_locked) or trace["lock"][-1] or trace["cal_done"][-1]:
        problems.append("lock or cal_done where calibration cannot succeed")
    if not (trace["hold"][-1] and trace["hsel"][-1] == 0):
        problems.append("loop not held at the window centre")
    return problems


def check_trim(record, blocks, steps_needed):
    """The trim moves against a pump offset until the sign is balanced and the mean phase error gone."""
    trace = record["trace"]
    problems, lock = lock_problems(trace)
    if lock is None:
        return problems
    problems += hold_problems(trace, lock)
    trim = int(trace["trim"][-1])
    trim = trim - 32 if trim >= 16 else trim
    if not -steps_needed - 2 <= trim <= -steps_needed + 2:
        problems.append(f"trim {trim}, not near {-steps_needed}")
    tail = slice(len(trace["sign"]) - TRIM_WINDOW, None)
    share = float(np.mean(trace["sign"][tail]))
    if not 0.25 <= share <= 0.75:
        problems.append(f"sign high in {share:.0%} of the last window")
    mean = float(np.nanmean(trace["phase_error_s"][tail]))
    if abs(mean) > TRIM_RESIDUE_S:
        problems.append(f"mean phase error {mean * 1e12:.1f} ps after trim")
    return problems


def shifted(blocks, hz):
    return dataclasses.replace(blocks, vco_hz=np.asarray(blocks.vco_hz) + hz)


def plan(blocks, folder):
    """Each case: its steps, and a check that returns its problems."""
    cases = []
    reference = cosim.kvco_reference(blocks)

    def start(integer, fraction, gain=None):
        return cosim.start_steps(blocks, integer, fraction, gain, reference=reference)

    def cold(name, integer, fraction, gain=None, hold=HOLD_CYCLES, converge=False):
        steps = start(integer, fraction, gain)
        steps.append({"do": "run", "cycles": START_CYCLES, "until": "lock", "then": hold})
        case = {"name": name, "steps": steps}
        cases.append((case, lambda record: check_channel(record, blocks, integer, fraction, gain, converge)))

    def near(offset_hz, base):
        word = round(offset_hz / blocks.reference_hz * FRACTION_ONE)
        return (base, word) if word >= 0 else (base - 1, FRACTION_ONE + word)

    # lowest, middle and highest channel
    cold("lowest", 29, 0)
    cold("middle", 29, 0.7)
    cold("highest", 30, FRACTION_LIMIT)

    # integer and near-integer channels, one with the preset 20% low
    cold("n29_001", 29, 0.001)
    cold("n29_005", 29, 0.005, gain=round(0.8 * cosim.gain_preset(blocks, 29, 0.005)), hold=6000)
    cold("n29_999", 29, 0.999)
    cold("n30_000", 30, 0)
    cold("n30_001", 30, 0.001)
    # offsets of 100 kHz and below with the preset 10% high; the first runs long enough to converge
    for offset, hold in ((100e3, 30000), (20e3, HOLD_CYCLES), (-50e3, HOLD_CYCLES)):
        integer, word = near(offset, 30 if offset < 0 else 29)
        cold(f"offset_{int(offset / 1e3):+d}khz".replace("+", "p").replace("-", "m"), integer, word,
             gain=round(1.1 * cosim.gain_preset(blocks, integer, word)), hold=hold, converge=hold > HOLD_CYCLES)

    # the gain found by LMS from a preset 10% low
    cold("lms_middle", 29, 0.7, gain=round(0.9 * cosim.gain_preset(blocks, 29, 0.7)), converge=True)

    # words across two adjacent bands in steps of 1/16 band, at the window centre
    upper, lower = 6, 7
    top = blocks.frequency(upper, blocks.hold_mid_v)
    bottom = blocks.frequency(lower, blocks.hold_mid_v)
    for step in range(17):
        integer, word = channel(bottom + (top - bottom) * step / 16, blocks)
        steps = start(integer, word)
        steps.append({"do": "run", "cycles": START_CYCLES, "until": "lock", "then": 300})
        case = {"name": f"bands_{step:02d}", "steps": steps}
        cases.append((case, lambda record, integer=integer, word=word: check_bands(record, blocks, integer, word,
                                                                                  (upper, lower))))

    # Loss of lock and relock after the chosen band's curve drops by one band step and loses its
    # tuning range, so that it no longer reaches the channel (the model's vctrl has no rail).
    steps = start(29, 0.7)
    steps += [{"do": "run", "cycles": START_CYCLES, "until": "lock", "then": 300},
              {"do": "shift_band", "hz": -(top - bottom), "flat": True},
              {"do": "run", "cycles": 2 * START_CYCLES, "until": "lol"},
              {"do": "run", "cycles": START_CYCLES, "until": "lock", "then": 300}]
    cases.append(({"name": "relock", "steps": steps}, lambda record: check_relock(record, blocks)))

    # a new channel written during band search
    steps = start(29, 0)
    steps += [{"do": "run", "cycles": 1600}, *cosim.channel_writes(30, 0.2),
              {"do": "run", "cycles": START_CYCLES, "until": "lock", "then": 300}]
    cases.append(({"name": "rewrite", "steps": steps}, lambda record: check_channel(record, blocks, 30, 0.2)))

    # refused writes: above 31, at 30.4 plus one step, below 29
    steps = start(29, 0.7)
    steps += [{"do": "run", "cycles": START_CYCLES, "until": "lock", "then": 100},
              {"do": "write", "addr": cosim.INTEGER, "data": 31},
              {"do": "write", "addr": cosim.FRACTION_HIGH, "data": (FRACTION_LIMIT + 1) >> 8},
              {"do": "write", "addr": cosim.FRACTION_LOW, "data": (FRACTION_LIMIT + 1) & 0xFF},
              {"do": "write", "addr": cosim.INTEGER, "data": 30},
              {"do": "write", "addr": cosim.INTEGER, "data": 28},
              {"do": "run", "cycles": 200},
              {"do": "read", "addr": [cosim.INTEGER, cosim.FRACTION_HIGH, cosim.FRACTION_LOW, cosim.STATUS]},
              {"do": "write", "addr": cosim.STATUS, "data": 0x10},
              {"do": "run", "cycles": 2},
              {"do": "read", "addr": [cosim.STATUS]},
              {"do": "run", "cycles": 500}]
    cases.append(({"name": "refused_writes", "steps": steps}, lambda record: check_writes(record, blocks, 29, 0.7)))

    # a pump that leaks 1 uA, which five trim steps of 0.2 uA cancel
    leaking = dataclasses.replace(blocks, leakage_a=np.full(np.size(blocks.leakage_a), 1e-6), trim_step_a=0.2e-6)
    leaking.save(folder / "leaking.json")
    steps = start(29, 0.7)
    steps.append({"do": "run", "cycles": START_CYCLES, "until": "lock", "then": 8 * TRIM_WINDOW})
    cases.append(({"name": "pump_offset", "steps": steps, "blocks": str(folder / "leaking.json")},
                  lambda record: check_trim(record, blocks, 5)))

    # an oscillator 500 MHz slow: no band reaches the channel
    slow = shifted(blocks, -500e6)
    slow.save(folder / "slow.json")
    steps = start(29, 0.7)
    steps.append({"do": "run", "cycles": START_CYCLES, "until": "cal_fail", "then": 100})
    cases.append(({"name": "unreachable", "steps": steps, "blocks": str(folder / "slow.json")},
                  lambda record: check_failure(record, blocks)))

    # a DTC of 0.2 ps a code, which needs a gain beyond the top rail
    short = dataclasses.replace(blocks, dtc_delay_s=blocks.dtc_delay_s[0] + 0.2e-12 * np.asarray(blocks.dtc_code))
    short.save(folder / "short_dtc.json")
    steps = start(29, 0.7)
    steps.append({"do": "run", "cycles": 2 * START_CYCLES, "until": "cal_fail", "then": 100})
    cases.append(({"name": "gain_rail", "steps": steps, "blocks": str(folder / "short_dtc.json")},
                  lambda record: check_failure(record, blocks, ever_locked=True)))
    return cases


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    blocks = Blocks.nominal()
    cases = plan(blocks, folder)
    if len(sys.argv) > 1:
        chosen = sys.argv[1].split(",")
        cases = [(case, check) for case, check in cases if any(case["name"].startswith(name) for name in chosen)]
    records, simulation_cpu_s = cosim.run([case for case, _ in cases], folder, blocks=blocks)
    failures = 0
    for (case, check), record in zip(cases, records):
        problems = [record["error"]] if record["error"] else check(record)
        lock = first_high(record["trace"]["lock"])
        lock_us = "-" if lock is None else f"{(lock + 1) * cosim.CYCLE_S * 1e6:.1f} us"
        verdict = "pass" if not problems else "FAIL: " + "; ".join(problems)
        print(f"{case['name']:16s} lock {lock_us:>8s}  band {int(record['trace']['band'][-1]):2d}  "
              f"icp {int(record['trace']['icp'][-1]):2d}  gain {record['trace']['gain'][-1] / 16:6.1f}  {verdict}")
        failures += bool(problems)
    print(f"cases = {len(records)}")
    print(f"cpu_s = {simulation_cpu_s + time.process_time() - started:.1f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as problem:
        print(f"logic bench: {type(problem).__name__}: {problem}")
        sys.exit(1)
