import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_reset.sv"
SIMULATION = ROOT / "build" / "rtl" / "logic_reset.vvp"
LINE = re.compile(r"^unknown_outputs = (\d+)$")


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [BENCH]


def build():
    files = sources()
    if SIMULATION.exists() and all(SIMULATION.stat().st_mtime >= path.stat().st_mtime for path in files):
        return SIMULATION
    SIMULATION.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-s", "logic_reset", "-o", str(SIMULATION), *map(str, files)], check=True)
    return SIMULATION


def unknown_outputs(text):
    """The count of output bits seen unknown after reset; exactly one such line must be printed."""
    found = [int(match.group(1)) for line in text.splitlines() if (match := LINE.match(line.strip()))]
    if len(found) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(found)}")
    return found[0]


def main():
    started = time.process_time()
    simulation = build()
    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        print(result.stdout + result.stderr)
        raise RuntimeError(f"vvp ended with {result.returncode} before the bench finished")
    count = unknown_outputs(result.stdout)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {count}")
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as problem:
        print(f"logic reset: {type(problem).__name__}: {problem}")
        sys.exit(1)
