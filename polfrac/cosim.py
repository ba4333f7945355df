import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "polfrac_logic"
HARNESS = ROOT / "benches" / "logic"
BUILD = ROOT / "build" / "rtl" / "logic"
FRACTION_BITS = 24
CYCLE_S = 1 / 150e6

# register addresses, as in the register map
INTEGER, FRACTION_HIGH, FRACTION_LOW, CONTROL = 0x0, 0x1, 0x2, 0x3
OVERRIDE, GAIN_PRESET, REGULATOR_WAIT, SETTLE = 0x4, 0x5, 0x6, 0x7
KVCO_REFERENCE, REACH, LOOP, LOCK_TIMEOUT = 0x8, 0x9, 0xA, 0xB
STATUS, GAIN, COUNT, TRIM = 0xC, 0xD, 0xE, 0xF
# STATUS's refused-write bit; GAIN's flags above the gain's 14 bits
STATUS_ERROR = 1 << 4
GAIN_TRIM_RAIL = 1 << 14
GAIN_CAL_INCOMPLETE = 1 << 15
# run, regulator, LMS and trim on
CONTROL_RUN = 0b1111
SETTLE_CYCLES = 64
WINDOW_CYCLES = 256
# oscillator gain at which pump code 8 gives the loop's nominal bandwidth; the plan's 160 MHz/V put the
# measured loop 5% above 1 MHz on average over the three corners
REFERENCE_KVCO_HZ_PER_V = 152e6
# span of the charge curve about zero phase that sets the detector's gain, inside its linear range
GAIN_SPAN_S = 10e-12
REGISTERS_RTL = ROOT / "rtl" / "regs.sv"


def runner():
    from cocotb_tools.runner import get_runner

    return get_runner("icarus")


def build(folder=BUILD, always=False):
    """Compile the RTL for the harness; skipped when the simulation is newer than every source, unless always."""
    folder = Path(folder)
    runner().build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1ps"),
                   build_args=["-Wall"], log_file=folder / "build.log", always=always)
    return folder


def fraction_word(fraction):
    """The 24-bit fractional word from a word or from a fraction of one."""
    if isinstance(fraction, float):
        if not 0 <= fraction < 1:
            raise ValueError(f"fraction {fraction} is not in [0, 1)")
        return min(round(fraction * (1 << FRACTION_BITS)), (1 << FRACTION_BITS) - 1)
    if not 0 <= fraction < 1 << FRACTION_BITS:
        raise ValueError(f"fractional word {fraction} does not fit 24 bits")
    return int(fraction)


def channel_writes(integer, fraction):
    word = fraction_word(fraction)
    return [{"do": "write", "addr": FRACTION_HIGH, "data": word >> 8},
            {"do": "write", "addr": FRACTION_LOW, "data": word & 0xFF},
            {"do": "write", "addr": INTEGER, "data": int(integer)}]


def codes_per_period(blocks, integer, fraction, rounds=8):
    """DTC codes in one oscillator period of the channel, from the curve's least-squares slope over those codes.

    The slope is fitted over codes 0 to the span it gives, so the fit is repeated until the span holds.
    """
    hz = (integer + fraction_word(fraction) / (1 << FRACTION_BITS)) * blocks.reference_hz
    codes = np.asarray(blocks.dtc_code, dtype=float)
    delays = np.asarray(blocks.dtc_delay_s, dtype=float)
    table = np.interp(np.arange(int(codes[-1]) + 1), codes, delays)
    span = table.size - 1
    for _ in range(rounds):
        slope = np.polyfit(np.arange(span + 1), table[:span + 1], 1)[0]
        if not slope > 0:
            raise ValueError(f"codes per period: the DTC curve's slope {slope} is not positive")
        codes_needed = 1 / hz / slope
        if codes_needed > table.size - 1:
            raise ValueError(f"codes per period: {codes_needed:.1f} codes, beyond the DTC's {table.size - 1}")
        new_span = max(int(math.ceil(codes_needed)), 2)
        if new_span == span:
            break
        span = new_span
    return float(codes_needed)


def detector_gain(blocks, span=GAIN_SPAN_S):
    """Slope of the charge curve within span of zero phase, over the pump's mean DC current at code 8."""
    phase = np.asarray(blocks.charge_phase_s, dtype=float)
    charge = np.asarray(blocks.charge_c, dtype=float)
    inside = np.abs(phase) <= span
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"detector gain: {np.count_nonzero(inside)} curve points within {span * 1e12:g} ps of zero, not 3 or more")
    slope = np.polyfit(phase[inside], charge[inside], 1)[0]
    gain = slope / ((blocks.icp_up_a + blocks.icp_dn_a) / 2)
    if not gain > 0:
        raise ValueError(f"detector gain: {gain} is not positive")
    return float(gain)


def hold_levels(blocks, settle=SETTLE_CYCLES):
    """Mean vctrl of the two count windows of the oscillator gain measurement.

    The hold levels are not reached within the settling time, so the filter is run through the
    measurement's schedule in hold and the mean vctrl of each count window is taken.
    """
    from polfrac.model import Drive, Synthesiser

    synthesiser = Synthesiser(blocks)

    def mean_vctrl(cycles, hsel):
        drive = Drive(p=0, code=0, band=0, icp=8, hold=True, hsel=hsel, en=False, pre_en=False)
        return float(np.mean([synthesiser.cycle(drive).vctrl_v for _ in range(cycles)]))

    # settling, the count's start, its window and its end, as the sequencer runs them
    mean_vctrl(200, 0)
    mean_vctrl(settle + 6, 1)
    low = mean_vctrl(WINDOW_CYCLES, 1)
    mean_vctrl(6, 1)
    mean_vctrl(settle + 6, 2)
    high = mean_vctrl(WINDOW_CYCLES, 2)
    return low, high


def reference_counts(blocks, levels=None, settle=SETTLE_CYCLES):
    """Count difference that the oscillator gain measurement gives at the reference gain, over the detector's gain,
    for the blocks of one corner; the hold levels are run here unless given."""
    low, high = hold_levels(blocks, settle) if levels is None else levels
    count_hz = 4 * blocks.reference_hz / WINDOW_CYCLES
    # the detector's charge per unit of phase exceeds Icp by its measured gain, so the pump code aims lower
    return REFERENCE_KVCO_HZ_PER_V * (high - low) / count_hz / detector_gain(blocks)


def reset_reference(path=REGISTERS_RTL):
    """KVCO_REFERENCE's reset value, read from the register file's RTL."""
    found = re.findall(r"(?m)^\s*localparam logic \[7:0\] KVCO_REFERENCE_RESET = 8'd(\d+);", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} values of KVCO_REFERENCE_RESET, one expected")
    return int(found[0])


def start_steps(blocks, integer, fraction, gain=None, registers=(), reference=None):
    """Reset, the channel and, where given, the oscillator gain reference, then run.

    LMS starts from the gain preset register's reset value unless a gain is given, and the gain
    measurement from KVCO_REFERENCE's reset value unless a reference is given.
    """
    steps = [{"do": "reset"}, *channel_writes(integer, fraction)]
    if gain is not None:
        steps.append({"do": "write", "addr": GAIN_PRESET, "data": int(gain)})
    if reference is not None:
        steps.append({"do": "write", "addr": KVCO_REFERENCE, "data": int(reference)})
    for address, data in registers:
        steps.append({"do": "write", "addr": address, "data": data})
    steps.append({"do": "write", "addr": CONTROL, "data": CONTROL_RUN})
    return steps


def run(cases, folder, blocks=None, seed=1, model="polfrac.model"):
    """Run cases in one Icarus process; each case is a name, its steps and optionally its own blocks file.

    Returns each case's record with its trace, and the CPU seconds of that process.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    if blocks is not None:
        blocks.save(folder / "blocks.json")
    config = {"folder": str(folder), "blocks": str(folder / "blocks.json"), "seed": seed, "model": model,
              "cases": cases}
    (folder / "config.json").write_text(json.dumps(config, indent=1))
    # each run compiles its own copy, so that runs at several corners can share no files
    simulation = build(folder / "sim", always=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # the runner hands its own sys.path to the simulator's Python
    for entry in (str(ROOT), str(HARNESS)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    runner().test(test_module="logic_harness", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=simulation, test_dir=folder,
                  extra_env={"POLFRAC_COSIM_CONFIG": str(folder / "config.json")},
                  results_xml=str(folder / "results.xml"), log_file=folder / "sim.log", timescale=("1ps", "1ps"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not results.exists():
        raise RuntimeError(f"the co-simulation wrote no results; see {folder / 'sim.log'}")
    records = json.loads(results.read_text())
    if len(records) != len(cases):
        raise RuntimeError(f"the co-simulation finished {len(records)} of {len(cases)} cases; see {folder / 'sim.log'}")
    for record in records:
        with np.load(folder / f"{record['name']}.npz") as trace:
            record["trace"] = {name: trace[name] for name in trace.files}
    return records, cpu_s


def lock_cycle(trace):
    high = np.flatnonzero(trace["lock"])
    return int(high[0]) if high.size else None


def cold_start(blocks, integer, fraction, folder, seed=1, cycles=6000, gain=None):
    """From reset to lock on one channel: lock time, flags, band and the phase error of each cycle."""
    steps = start_steps(blocks, integer, fraction, gain)
    steps.append({"do": "run", "cycles": cycles, "until": "lock"})
    records, cpu_s = run([{"name": "cold_start", "steps": steps}], folder, blocks=blocks, seed=seed)
    record = records[0]
    if record["error"]:
        raise RuntimeError(f"cold start: {record['error']}")
    trace = record["trace"]
    index = lock_cycle(trace)
    return {
        "lock_time_us": None if index is None else (index + 1) * CYCLE_S * 1e6,
        "lock": index is not None,
        "cal_done": bool(trace["cal_done"][-1]),
        "cal_fail": bool(trace["cal_fail"][-1]),
        "band": int(trace["band"][-1]),
        "icp": int(trace["icp"][-1]),
        "phase_error_s": trace["phase_error_s"],
        "cycles": record["cycles"],
        "cpu_s": cpu_s,
    }


def main(argv):
    if argv[1:] == ["build"]:
        build()
        return 0
    print("usage: python3 -m polfrac.cosim build")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
