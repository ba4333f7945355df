import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from polfrac.pfdcp import TRIM_BITS, TRIM_PORTS

ROOT = Path(__file__).resolve().parents[1]
PUMP_CODES = (0, 8, 15)
VCP = (0.30, 0.575, 0.85)
# the swept code sits a quarter above each integer, so that no bit's floor() lands on its edge
CODE_OFFSET = 0.25
CODES = 1 << TRIM_BITS


class TrimError(RuntimeError):
    pass


def corners(path=ROOT / "signoff" / "polfrac.limits.toml"):
    """The specification's corners: process, supply, temperature and the passives' corner."""
    found = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        found[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                                 "passive": corner.get("res", "typ")}
    if not found:
        raise TrimError(f"no corners in {path}")
    return found


def deck(corner, pump_codes=PUMP_CODES, vcp=VCP):
    """The trim beside the schematic pump, every code swept at each vcp and pump code, in DC."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    vdd = corner["vdd"]
    lines = ["cp_trim at every code",
             f".lib {kit / 'cornerMOSlv.lib'} mos_{corner['process']}",
             f".lib {kit / 'cornerMOShv.lib'} mos_{corner['process']}",
             f".lib {kit / 'cornerRES.lib'} res_{corner['passive']}",
             f".lib {kit / 'cornerCAP.lib'} cap_{corner['passive']}",
             f".temp {corner['temp']:g}",
             *(f".include {ROOT / 'build' / 'netlist' / cell}.spice" for cell in ("cp", "cp_trim")),
             f"vsupply vdd 0 {vdd}",
             "iref 0 iref 20u",
             "xcp 0 0 iref icp3 icp2 icp1 icp0 0 0 0 vcp vdd 0 cp",
             f"xtr iref icp3 icp2 icp1 icp0 {' '.join(TRIM_PORTS)} trimout vdd 0 cp_trim",
             "vtr vcp trimout 0",
             "vhold vcp 0 0.575",
             *(f"vicp{bit} icp{bit} 0 0" for bit in range(4)),
             "* each bit of the swept code",
             "vcode code 0 0",
             *(f"btrim{bit} trim{bit} 0 v = {vdd} * (floor(v(code) / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)}))"
               for bit in range(TRIM_BITS)),
             ".control", "set num_threads=1"]
    step = vcp[1] - vcp[0]
    if len(vcp) > 1 and not np.allclose(np.diff(vcp), step):
        raise TrimError("the vcp values must be equally spaced")
    for code in pump_codes:
        lines += [f"alter vicp{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"dc vcode {CODE_OFFSET} {CODES - 1 + CODE_OFFSET} 1 vhold {vcp[0]} {vcp[-1]} {step:.6g}",
                  "let trim = -i(vtr)", f"wrdata codes_{code}.txt trim", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweeps(text, vcp=VCP):
    """The trim's current at each vcp, unsigned codes 0 to CODES - 1 in order, from a wrdata file."""
    if not text.strip():
        raise TrimError("an empty sweep")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise TrimError(f"unreadable sweep: {error}") from None
    if table.shape != (CODES * len(vcp), 2):
        raise TrimError(f"{table.shape[0]} sweep points, {CODES * len(vcp)} expected")
    codes = np.tile(np.arange(CODES) + CODE_OFFSET, len(vcp))
    if not np.allclose(table[:, 0], codes) or not np.all(np.isfinite(table[:, 1])):
        raise TrimError(f"the sweep's codes are not 0 to {CODES - 1} at each vcp")
    return table[:, 1].reshape(len(vcp), CODES)


def code_figures(currents):
    """Current a code, code 0's current and each step in codes, from the CODES currents in unsigned order."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise TrimError(f"a sweep needs {CODES} currents")
    signed = np.concatenate([currents[CODES // 2:], currents[:CODES // 2]])
    per_code = (signed[-1] - signed[0]) / (CODES - 1)
    if per_code <= 0:
        raise TrimError(f"the trim's current falls from code {-CODES // 2} to {CODES // 2 - 1}")
    steps = np.diff(signed) / per_code
    return {"code_na": per_code * 1e9, "zero_na": currents[0] * 1e9, "step_min": float(steps.min()),
            "step_max": float(steps.max()), "worst_code": int(np.argmin(steps)) - CODES // 2}


def run(name, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{kit / model}'\n" for model in ("psp103.osdi", "r3_cmc.osdi")))
    (folder / "codes.sp").write_text(deck(corner))
    for code in PUMP_CODES:
        (folder / f"codes_{code}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "codes.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrimError(f"ngspice failed at {name}; see {folder / 'codes.log'}")
    rows = []
    for code in PUMP_CODES:
        path = folder / f"codes_{code}.txt"
        if not path.exists():
            raise TrimError(f"no sweep at pump code {code}; see {folder / 'codes.log'}")
        for volts, currents in zip(VCP, sweeps(path.read_text())):
            rows.append((code, volts, code_figures(currents)))
    return rows


def main(argv):
    known = corners()
    chosen = argv[1:] or list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}; corners are {', '.join(known)}")
    failed = False
    for name in chosen:
        for code, volts, figures in run(name, known[name], ROOT / "build" / "trim_codes" / name):
            monotonic = figures["step_min"] > 0
            failed |= not monotonic
            print(f"{name} pump code {code:2d} vcp {volts:.3f} V: {figures['code_na']:.2f} nA a code, code 0 "
                  f"{figures['zero_na']:+.4f} nA, steps {figures['step_min']:.3f} to {figures['step_max']:.3f} codes "
                  f"(smallest from code {figures['worst_code']}), {'monotonic' if monotonic else 'NOT MONOTONIC'}")
    if failed:
        raise SystemExit("the trim is not monotonic")


if __name__ == "__main__":
    main(sys.argv)
