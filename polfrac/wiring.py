import re
from pathlib import Path

from polfrac import stress

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "polfrac_logic.sv"
TOP = ROOT / "spice" / "polfrac.spice"
# the host's register port, which no analog block drives
HOST_INPUTS = {"rst_n", "we", "addr", "wdata"}
# logic inputs that the top names otherwise
TOP_NAMES = {"reference": "ref", "count_clock": "pre"}


def logic_inputs(text, module="polfrac_logic"):
    """[(name, width)] of the module's inputs, in the order of its header."""
    found = re.search(rf"(?s)\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;", text)
    if not found:
        raise ValueError(f"no module {module} with a port list")
    inputs = []
    for line in found[1].split(","):
        words = re.sub(r"//[^\n]*", "", line).split()
        if not words or words[0] not in ("input", "output", "inout"):
            raise ValueError(f"{module}: unread port {line.strip()!r}")
        if words[0] != "input":
            continue
        declaration = " ".join(words[1:])
        parts = re.fullmatch(r"(?:logic\s+)?(?:\[(\d+):0\]\s*)?(\w+)", declaration)
        if not parts:
            raise ValueError(f"{module}: unread input {declaration!r}")
        inputs.append((parts[2], int(parts[1]) + 1 if parts[1] else 1))
    if not inputs:
        raise ValueError(f"{module} has no inputs")
    return inputs


def top_ports(text, top="polfrac"):
    cells = stress.subcircuits([text])
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    return cells[top][0]


def unwired(inputs, ports):
    """Inputs from the analog side that the top carries no port for; a bus counts once, with a bit missing or all.

    A bus's bits are ports named as the bus with the bit's index after it (prescaler2 for prescaler[2])."""
    ports = set(ports)
    missing = []
    for name, width in inputs:
        if name in HOST_INPUTS:
            continue
        port = TOP_NAMES.get(name, name)
        bits = [port] if width == 1 else [f"{port}{bit}" for bit in range(width)]
        if not ports.issuperset(bits):
            missing.append(name)
    return missing


def unwired_inputs(logic=LOGIC, top=TOP):
    return unwired(logic_inputs(Path(logic).read_text()), top_ports(Path(top).read_text()))
