import subprocess
import sys
from pathlib import Path

import numpy as np

from polfrac.tuning import COLOURS, CORNERS

TABLE_HZ = (10e3, 100e3, 1e6, 10e6, 100e6)
SWEEP_HZ = (10e3, 100e6)
LIMIT_DB = 30.0
LIMIT_HZ = 1e6


def read_curve(path):
    """Frequency and rejection in dB from the ripple bench's wrdata file, two columns a line."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected frequency and rejection, got {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    frequency, rejection = np.array(rows).T
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return frequency, rejection


def rejection_at(frequency, rejection, at):
    """Rejection at one frequency, interpolated on a log frequency axis; outside the sweep is an error."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), rejection))


def worst_in(frequency, rejection, low, high):
    """Least rejection and its frequency within low to high."""
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise ValueError("no point of the sweep lies in the band")
    index = np.flatnonzero(inside)[np.argmin(rejection[inside])]
    return float(rejection[index]), float(frequency[index])


def run(corner, out):
    subprocess.run(["signoff", "sim", "signoff/polfrac.toml", "ldo_ripple", "--corner", corner, "--out", str(out)],
                   check=True, stdout=subprocess.DEVNULL)
    return read_curve(out / "spec" / "ldo_ripple" / corner / "ripple.txt")


def plot(curves, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=90)
    for corner, (frequency, rejection) in curves.items():
        inside = (frequency >= SWEEP_HZ[0]) & (frequency <= SWEEP_HZ[1])
        axes.semilogx(frequency[inside], rejection[inside], label=corner, color=COLOURS[corner])
    axes.plot([LIMIT_HZ], [LIMIT_DB], "kv", label="limit at 1 MHz")
    axes.set_xlabel("ripple frequency on vddh (Hz)")
    axes.set_ylabel("rejection at vreg (dB)")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.4)
    figure.tight_layout()
    figure.savefig(output)


def table(curves, revision):
    columns = [f"{at / 1e6:g} MHz" if at >= 1e6 else f"{at / 1e3:g} kHz" for at in TABLE_HZ]
    lines = [
        "Regulator ripple",
        "================",
        "",
        ".. This file and ripple.png are written by make ripple (polfrac/ripple.py).",
        "",
        f"Rejection of ripple on vddh at vreg, at full load (17 mA), from the ripple bench's ac sweep on the",
        f"regulator's schematic at each corner (make ripple on revision {revision}). The specification's limit",
        f"is {LIMIT_DB:g} dB at 1 MHz. The least rejection is the worst point from 10 kHz to 100 MHz.",
        "",
        ".. image:: ripple.png",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
    ]
    lines += [f"     - {column}" for column in columns]
    lines += ["     - least, at", "     - 1 MHz row"]
    for corner, (frequency, rejection) in curves.items():
        values = [rejection_at(frequency, rejection, at) for at in TABLE_HZ]
        worst, where = worst_in(frequency, rejection, *SWEEP_HZ)
        lines.append(f"   * - {corner}")
        lines += [f"     - {value:.1f} dB" for value in values]
        lines.append(f"     - {worst:.1f} dB, {where / 1e6:.2f} MHz")
        lines.append(f"     - {'met' if values[TABLE_HZ.index(LIMIT_HZ)] >= LIMIT_DB else 'unmet'}")
    return "\n".join(lines) + "\n"


def main(out="build/ripple", doc="doc"):
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    curves = {corner: run(corner, Path(out) / corner) for corner in CORNERS}
    plot(curves, Path(doc) / "ripple.png")
    (Path(doc) / "ripple.rst").write_text(table(curves, revision))
    for corner, (frequency, rejection) in curves.items():
        print(f"{corner}: {rejection_at(frequency, rejection, LIMIT_HZ):.1f} dB at 1 MHz")


if __name__ == "__main__":
    main(*sys.argv[1:3])
