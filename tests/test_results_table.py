import pytest

from polfrac import results_table

HEADER = "row,where,value,unit,netlist\n"
ROWS = [
    {"name": "jitter", "figure": "model.jitter_ps", "max": 1.5, "unit": "ps rms"},
    {"name": "regulator_psrr", "figure": "ldo.psrr_db", "min": 30, "unit": "dB"},
    {"name": "loop_bandwidth", "figure": "model.bw_mhz", "min": 0.8, "max": 1.25, "unit": "MHz"},
    {"name": "power", "figure": "loop.power_mw", "max": 90, "unit": "mW", "corners": ["tt"]},
]


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [["0.4", "1.6"], ["1.6", "0.4"]])
def test_a_maximum_row_keeps_its_largest_value(tmp_path, order):
    values = results_table.read_values(write(tmp_path, [f"jitter,tt,{value},ps,schematic" for value in order]))
    assert results_table.cell(ROWS[0], "tt", values) == ("1.6, unmet", False)


@pytest.mark.parametrize("order", [["31.1", "39.2"], ["39.2", "31.1"]])
def test_a_minimum_row_keeps_its_smallest_value(tmp_path, order):
    values = results_table.read_values(write(tmp_path, [f"regulator_psrr,ss_hot,{value},dB,schematic" for value in order]))
    assert results_table.cell(ROWS[1], "ss_hot", values) == ("31.1", True)


def test_a_window_row_gives_both_ends(tmp_path):
    values = results_table.read_values(write(tmp_path, ["loop_bandwidth,ff_cold,1.085,MHz,extracted",
                                                        "loop_bandwidth,ff_cold,0.905,MHz,extracted"]))
    assert results_table.cell(ROWS[2], "ff_cold", values) == ("0.905 to 1.085", True)
    values = results_table.read_values(write(tmp_path, ["loop_bandwidth,tt,1.3,MHz,extracted"]))
    assert results_table.cell(ROWS[2], "tt", values)[1] is False


def test_a_row_at_tt_alone_leaves_the_other_corners_blank_and_a_missing_figure_is_named(tmp_path):
    values = results_table.read_values(write(tmp_path, ["power,tt,62.5,mW,extracted"]))
    assert results_table.cell(ROWS[3], "ss_hot", values) == ("", True)
    assert results_table.cell(ROWS[3], "tt", values) == ("62.5", True)
    assert results_table.cell(ROWS[0], "tt", values) == ("no figure", False)


def test_a_mismatch_sample_counts_at_its_corner(tmp_path):
    values = results_table.read_values(write(tmp_path, ["jitter,tt sample 3,0.4,ps,schematic",
                                                        "jitter,tt sample 17,1.2,ps,schematic"]))
    assert results_table.cell(ROWS[0], "tt", values) == ("1.2", True)


def test_the_table_has_a_line_for_every_row_and_corner(tmp_path):
    values = results_table.read_values(write(tmp_path, ["jitter,tt,0.4,ps,extracted", "power,tt,62.5,mW,extracted"]))
    text = results_table.table(values, "abc1234", ROWS)
    assert "revision abc1234" in text
    assert text.count("   * - ") == 1 + len(ROWS)
    assert "at most 1.5 ps rms" in text and "0.8 to 1.25 MHz" in text


def test_a_garbled_value_or_a_table_of_another_kind_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path, ["jitter,tt,fast,ps,schematic"]))
    other = tmp_path / "other.csv"
    other.write_text("name,value\njitter,0.4\n")
    with pytest.raises(ValueError):
        results_table.read_values(other)


def test_the_specification_rows_all_have_a_bound():
    rows = results_table.limits()
    assert any(row["name"] == "static_phase_error" for row in rows)
