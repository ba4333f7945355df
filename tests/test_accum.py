import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "accum.sv", ROOT / "tests" / "cases" / "accum_check.sv"]


def errors(output):
    found = re.findall(r"(?m)^errors = (\d+)$", output)
    if len(found) != 1:
        raise ValueError(f"expected one errors line, found {len(found)}")
    return int(found[0])


def test_errors_line_is_read_once():
    assert errors("errors = 3\n") == 3
    with pytest.raises(ValueError):
        errors("no line\n")
    with pytest.raises(ValueError):
        errors("errors = 0\nerrors = 0\n")


def checked(folder, fraction, sources=SOURCES, seeds=(1, 2, 3)):
    """Errors of the accumulator's self-check over a few seeds, each with a new gain in about a third of the cycles."""
    simulation = folder / "accum_check.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Paccum_check.GAIN_FRACTION={fraction}", "-s", "accum_check",
                    "-o", str(simulation), *map(str, sources)], check=True)
    found = 0
    for seed in seeds:
        done = subprocess.run(["vvp", "-n", str(simulation), f"+seed={seed}"], capture_output=True, text=True, check=True)
        found += errors(done.stdout)
    return found


@pytest.mark.parametrize("fraction", [0, 4])
def test_pipelined_product_matches_the_residue_times_the_gain_a_cycle_before(tmp_path, fraction):
    assert checked(tmp_path, fraction) == 0


def test_check_catches_a_first_product_from_the_empty_lead(tmp_path):
    # deliberate test bug: the first cycle after reset multiplies the lead register, still zero
    text = SOURCES[0].read_text().replace("assign multiplied = started ? lead : frac_word;", "assign multiplied = lead;")
    assert "assign multiplied = lead;" in text
    broken = tmp_path / "accum.sv"
    broken.write_text(text)
    assert checked(tmp_path, 4, [broken, *SOURCES[1:]], seeds=(1,)) > 0
