import sys
import time
from pathlib import Path

from polfrac import cosim, logic_bench
from polfrac.model import Blocks

HOLD_S = 1e-3
HOLD_CYCLES = round(HOLD_S / cosim.CYCLE_S)
# near-integer channels at the DTC steps of ss_hot and ff_cold
CASES = (("slow_dtc_n29_001", logic_bench.SLOW_DTC_STEP_S, 0.001),
         ("slow_dtc_n29_005", logic_bench.SLOW_DTC_STEP_S, 0.005),
         ("fast_dtc_n29_001", logic_bench.FAST_DTC_STEP_S, 0.001),
         ("fast_dtc_n29_005", logic_bench.FAST_DTC_STEP_S, 0.005))
INTEGER = 29


def hold_case(name, blocks, case_blocks, fraction, folder, hold=HOLD_CYCLES):
    """One channel from reset to cal_done and then hold cycles, in its own simulation; its record."""
    path = folder / f"{name}.json"
    case_blocks.save(path)
    steps = cosim.start_steps(case_blocks, INTEGER, fraction)
    steps.append({"do": "run", "cycles": logic_bench.START_CYCLES + logic_bench.CAL_CYCLES, "until": "cal_done",
                  "then": hold})
    records, cpu_s = cosim.run([{"name": name, "steps": steps, "blocks": str(path)}], folder / name, blocks=blocks)
    return records[0], cpu_s


def summary(record, case_blocks, fraction):
    """Lock time, cal_done, the gain error at cal_done and at the end, the trim, and the bench's problems."""
    trace = record["trace"]
    lock = logic_bench.first_high(trace["lock"])
    done = logic_bench.first_high(trace["cal_done"])
    errors = {}
    for label, index in (("cal_done", done), ("end", -1)):
        errors[label] = (None if index is None else
                         logic_bench.gain_error(trace["gain"][index], case_blocks, INTEGER, fraction))
    problems = ([record["error"]] if record["error"] else
                logic_bench.check_channel(record, case_blocks, INTEGER, fraction))
    held = 0 if done is None else len(trace["lock"]) - done
    return {"lock_us": None if lock is None else (lock + 1) * cosim.CYCLE_S * 1e6,
            "cal_done": None if done is None else done + 1, "held_us": held * cosim.CYCLE_S * 1e6,
            "gain_error_cal_done": errors["cal_done"], "gain_error_end": errors["end"],
            "trim": logic_bench.signed_trim(trace["trim"][-1]), "cal_fail": bool(trace["cal_fail"].any()),
            "problems": problems}


def line(name, result):
    def percent(value):
        return "-" if value is None else f"{value:+.2%}"

    lock = "-" if result["lock_us"] is None else f"{result['lock_us']:.1f} us"
    verdict = "pass" if not result["problems"] else "MISS: " + "; ".join(result["problems"])
    return (f"{name:18s} lock {lock:>8s}  cal_done {result['cal_done'] or '-':>6}  held {result['held_us']:6.1f} us  "
            f"gain at cal_done {percent(result['gain_error_cal_done']):>7s}  at the end {percent(result['gain_error_end']):>7s}  "
            f"trim {result['trim']:+3d}  {verdict}")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/logic_holds").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [name for name, _, _ in CASES]
    chosen = argv[2].split(",") if len(argv) > 2 else names
    unknown = sorted(set(chosen) - set(names))
    if unknown:
        raise ValueError(f"no cases {unknown}; the cases are {names}")
    started = time.process_time()
    blocks = logic_bench.with_trim(logic_bench.measured_detector(Blocks.nominal()))
    failures = 0
    simulation_cpu_s = 0.0
    for name, step_s, fraction in CASES:
        if name not in chosen:
            continue
        case_blocks = logic_bench.with_dtc_step(blocks, step_s)
        record, cpu_s = hold_case(name, blocks, case_blocks, fraction, folder)
        simulation_cpu_s += cpu_s
        result = summary(record, case_blocks, fraction)
        failures += bool(result["problems"])
        print(line(name, result), flush=True)
    print(f"cpu_s = {simulation_cpu_s + time.process_time() - started:.1f}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as problem:
        print(f"logic holds: {type(problem).__name__}: {problem}")
        sys.exit(1)
