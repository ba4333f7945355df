import csv
import sys
import tomllib
from pathlib import Path

from polfrac.tuning import CORNERS

LIMITS = Path("signoff/polfrac.limits.toml")
# what each bench simulates; pfd and cp have layout keys, so every bench that holds them runs their extraction
SOURCES = {
    "vco": "oscillator bench, schematic",
    "div": "divider chain bench, schematic",
    "outbuf": "output buffer bench, schematic",
    "ldo": "regulator bench, schematic",
    "dtc": "DTC bench, schematic",
    "pfdcp": "detector-and-pump bench, detector and pump extracted",
    "pfdcp_mc": "mismatch run of 20 samples, detector and pump extracted",
    "model": "model with the blocks measured at the corner, detector and pump extracted",
    "loop": "closed-loop bench, detector and pump extracted",
    "logic": "logic bench, RTL in Icarus around the model",
    "logic_reset": "reset test, RTL in Icarus",
    "flow": "stock flow, routed logic at its own slow and fast corners",
}


def limits(path=LIMITS):
    """The specification's rows in order, each with its figure, bounds, unit and corners."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {row['name']} has no bound")
    return rows


def read_values(path):
    """Figures of a sign-off run as {(row, corner): [values]}, from its values.csv."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a sign-off values table")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: unread value {record['value']!r}") from None
            # a mismatch sample's place reads "tt sample 17"
            corner = record["where"].split()[0] if record["where"] else ""
            values.setdefault((record["row"], corner), []).append(value)
    return values


def worst(row, found):
    """The worst of a corner's values against the row: the largest for a row with only a maximum, the smallest for
    one with only a minimum, and both ends for a window."""
    numbers = found
    if "min" in row and "max" in row:
        return min(numbers), max(numbers)
    return (max(numbers),) if "max" in row else (min(numbers),)


def met(row, ends):
    return all(("min" not in row or end >= row["min"]) and ("max" not in row or end <= row["max"]) for end in ends)


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    return f"at least {number(row['min'])}{unit}" if "min" in row else f"at most {number(row['max'])}{unit}"


def cell(row, corner, values):
    if corner not in row.get("corners", CORNERS):
        return "", True
    found = values.get((row["name"], corner))
    if not found:
        return "no figure", False
    ends = worst(row, found)
    good = met(row, ends)
    text = " to ".join(number(end) for end in ends)
    return (text if good else f"{text}, unmet"), good


def table(values, revision, rows):
    lines = [
        ".. This table is written by polfrac/results_table.py from the values of a sign-off run.",
        "",
        f"Figures of the sign-off run of revision {revision}, the worst at each corner. A row judged at tt",
        "alone leaves the other corners blank.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines.append("     - source")
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise ValueError(f"row {row['name']}: no source for bench {bench}")
        source = SOURCES[bench] + (", stretch row" if row.get("stretch") else "")
        lines.append(f"   * - {row['name']}")
        lines.append(f"     - {limit_text(row)}")
        lines += [f"     - {cell(row, corner, values)[0]}" for corner in CORNERS]
        lines.append(f"     - {source}")
    return "\n".join(lines) + "\n"


def main(values_csv, revision, output):
    Path(output).write_text(table(read_values(values_csv), revision, limits()))


if __name__ == "__main__":
    main(*sys.argv[1:4])
