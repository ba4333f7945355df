import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_reset.sv"
SIMULATION = ROOT / "build" / "rtl" / "logic_reset.vvp"
REGISTER_MAP = ROOT / "doc" / "registers.rst"
LINE = re.compile(r"^unknown_outputs = (\d+)$")
READ = re.compile(r"^read 0x([0-9a-f]) = 0x(\S+)$")
STATES = re.compile(r"^states_reached =((?: [0-7])*)$")
REGISTERS = 16
STATE_NAMES = ("idle", "search", "kvco", "centre", "closed", "locked", "recount", "fail")
LOCKED = 5
HEADER = ("Address", "Name", "Reset", "Fields", "Description")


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


def register_table(text):
    """Each register's name and reset value from the register map's table, by address.

    The table is the first after the "Register map" heading with the columns Address, Name, Reset,
    Fields and Description; a row whose address or reset does not read as hex fails.
    """
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.strip() == "Register map" and index + 1 < len(lines) and set(lines[index + 1].strip()) == {"-"})
    except StopIteration:
        raise ValueError("no Register map section") from None
    borders = [index for index in range(start + 2, len(lines)) if re.fullmatch(r"=+( +=+)+", lines[index].strip())]
    if len(borders) < 3:
        raise ValueError("the register map has no complete table")
    top, below_header, bottom = borders[:3]
    # the columns are the spans of the border's runs of =
    spans = [match.span() for match in re.finditer(r"=+", lines[top])]
    header = tuple(" ".join(lines[index][begin:end].strip() for index in range(top + 1, below_header)).strip()
                   for begin, end in spans)
    if header != HEADER:
        raise ValueError(f"the register map's columns are {header}, not {HEADER}")
    table = {}
    for index in range(below_header + 1, bottom):
        line = lines[index]
        cells = [line[begin:end if position < len(spans) - 1 else None].strip()
                 for position, (begin, end) in enumerate(spans)]
        if not cells[0]:
            if cells[1] or cells[2]:
                raise ValueError(f"register map line {index + 1}: a name or reset without an address: {line.strip()}")
            continue
        if line[:spans[1][0]].strip() != cells[0] or not re.fullmatch(r"0x[0-9A-Fa-f]", cells[0]):
            raise ValueError(f"register map line {index + 1}: address {cells[0]!r} is not one hex digit")
        if not re.fullmatch(r"0x[0-9A-Fa-f]{4}", cells[2]) or not re.fullmatch(r"[A-Z][A-Z_]*", cells[1]):
            raise ValueError(f"register map line {index + 1}: name {cells[1]!r} or reset {cells[2]!r} unreadable")
        address = int(cells[0], 16)
        if address in table:
            raise ValueError(f"register map line {index + 1}: address {cells[0]} twice")
        table[address] = (cells[1], int(cells[2], 16))
    return table


def simulation_reads(text):
    """The value of each register read after reset, by address; an unknown bit reads as None."""
    reads = {}
    for line in text.splitlines():
        match = READ.match(line.strip())
        if not match:
            continue
        address = int(match.group(1), 16)
        if address in reads:
            raise ValueError(f"register 0x{address:X} read twice")
        reads[address] = int(match.group(2), 16) if re.fullmatch(r"[0-9a-f]{4}", match.group(2)) else None
    return reads


def reset_problems(table, reads, registers=REGISTERS):
    """Each register missing from the map or the reads, unknown, or reading other than its reset."""
    problems = []
    for address in range(registers):
        name = table[address][0] if address in table else "?"
        if address not in table:
            problems.append(f"register 0x{address:X} is missing from the register map")
        if address not in reads:
            problems.append(f"register 0x{address:X} {name} was not read")
        elif reads[address] is None:
            problems.append(f"register 0x{address:X} {name} reads unknown bits")
        elif address in table and reads[address] != table[address][1]:
            problems.append(f"register 0x{address:X} {name} reads 0x{reads[address]:04X}, "
                            f"the register map gives 0x{table[address][1]:04X}")
    for address in sorted(set(table) | set(reads)):
        if not 0 <= address < registers:
            problems.append(f"register 0x{address:X} beyond the map's {registers}")
    return problems


def states_reached(text):
    """The sequencer states seen after release; exactly one such line must be printed."""
    found = [match.group(1).split() for line in text.splitlines() if (match := STATES.match(line.strip()))]
    if len(found) != 1:
        raise ValueError(f"expected one states_reached line, found {len(found)}")
    return [int(state) for state in found[0]]


def state_problems(states):
    return [] if LOCKED in states else ["the sequencer never reached the locked state"]


def main():
    started = time.process_time()
    simulation = build()
    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        print(result.stdout + result.stderr)
        raise RuntimeError(f"vvp ended with {result.returncode} before the bench finished")
    count = unknown_outputs(result.stdout)
    states = states_reached(result.stdout)
    print(f"states reached: {', '.join(STATE_NAMES[state] for state in states) or 'none'}")
    problems = reset_problems(register_table(REGISTER_MAP.read_text()), simulation_reads(result.stdout))
    problems += state_problems(states)
    for problem in problems:
        print(problem)
    if problems:
        raise RuntimeError(f"{len(problems)} problems after reset")
    print(f"registers_checked = {REGISTERS}")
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
