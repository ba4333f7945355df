import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
# written by make flow, read by the loop bench's power figure
LOGIC_POWER = ROOT / "flow" / "logic_power.txt"
DESIGN = "polfrac_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the flow runs beside the benches that signoff starts with it
FLOW_CORES = 2
# the stock report prints its worst slack to two decimals
STOCK_DIGITS_NS = 0.006
# the committed power may fall behind the routed design's by this much
POWER_MARGIN = 0.02


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: Path(work) / name / tail for name in ("results", "reports", "logs")}


def corner_slacks(path):
    """Worst slack of each corner and check, in ns, from the lines 'CORNER CHECK SLACK' that flow/corners.tcl writes."""
    slacks = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unread line {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slacks[key] = float(fields[2])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def stock_worst_setup(path):
    """The stock final report's worst setup slack over both corners, in ns."""
    found = re.findall(r"(?m)^worst slack max (\S+)$", Path(path).read_text())
    if len(found) != 1:
        raise FlowError(f"{path}: expected one worst setup slack, found {len(found)}")
    return float(found[0])


def route_violations(metrics_path, drc_path):
    """The detailed router's violations after its last iteration: its metric, which its DRC report must match."""
    metrics = json.loads(Path(metrics_path).read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{metrics_path}: no count of route violations")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = len(re.findall(r"(?m)^violation type:", Path(drc_path).read_text()))
    if listed != count:
        raise FlowError(f"{drc_path} lists {listed} violations, the router's metric {count}")
    return count


def total_power_w(text):
    """Total power in W from an OpenSTA report_power."""
    found = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text)
    if len(found) != 1:
        raise FlowError(f"expected one total power line, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError("the power report's parts do not add up to its total")
    return total


def committed_power_mw(path=LOGIC_POWER):
    """The logic's power that make flow committed, in mW, its one line that is not a comment."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) != 1:
        raise FlowError(f"{path}: expected one figure")
    return float(lines[0])


def cell_count(logs):
    metrics = json.loads((logs / "6_report.json").read_text())
    count = metrics.get("finish__design__instance__count__stdcell")
    if count is None:
        raise FlowError("the final report has no cell count")
    return int(count)


def run(work):
    """The stock flow on the logic, then the typical power of the routed design; returns the power report."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME names no flow")
    log = work / "flow.log"
    with log.open("w") as stream:
        done = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                               f"NUM_CORES={FLOW_CORES}"], stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped with code {done.returncode}; see {log}")
    paths = folders(work)
    liberty = Path(flow_home) / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    environment = os.environ | {"RESULTS_DIR": str(paths["results"]), "TYPICAL_LIBERTY": str(liberty)}
    power = subprocess.run(["openroad", "-no_init", "-exit", str(POWER_SCRIPT)], env=environment,
                           capture_output=True, text=True)
    (paths["reports"] / "power_typical.rpt").write_text(power.stdout + power.stderr)
    if power.returncode or "[ERROR" in power.stdout:
        raise FlowError(f"the power analysis failed; see {paths['reports'] / 'power_typical.rpt'}")
    return power.stdout


def figures(work, power_report):
    paths = folders(work)
    slacks = corner_slacks(paths["reports"] / "6_corners.rpt")
    worst = min(slacks[(corner, "setup")] for corner in CORNERS)
    stock = stock_worst_setup(paths["reports"] / "6_finish.rpt")
    if abs(worst - stock) > STOCK_DIGITS_NS:
        raise FlowError(f"the corners' worst setup slack {worst:.3f} ns differs from the stock report's {stock:.2f} ns")
    values = {"route_violations": route_violations(paths["logs"] / "5_2_route.json",
                                                    paths["reports"] / "5_route_drc.rpt")}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    values["logic_power_mw"] = total_power_w(power_report) * 1e3
    values["cells"] = cell_count(paths["logs"])
    return values


def main(arguments):
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    try:
        values = figures(work, run(work))
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        values["cpu_s"] = round(children.ru_utime + children.ru_stime)
        if arguments[:1] == ["commit"]:
            LOGIC_POWER.write_text("# the logic's power at typical in mW, written by make flow (polfrac/flow.py)\n"
                                   f"{values['logic_power_mw']:.2f}\n")
        committed = committed_power_mw()
        if values["logic_power_mw"] > committed * (1 + POWER_MARGIN):
            raise FlowError(f"the routed logic takes {values['logic_power_mw']:.2f} mW, over the {committed:.2f} mW "
                            f"that the loop bench's power figure uses: run make flow")
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
