from pathlib import Path

import pytest

from polfrac import logic_reset


def test_reads_the_count():
    text = "cycles_checked = 6000\nunknown_outputs = 3\nlogic_reset.sv:124: $finish called at 1 (1ps)\n"
    assert logic_reset.unknown_outputs(text) == 3
    assert logic_reset.unknown_outputs("unknown_outputs = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs("cycles_checked = 6000\n")


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs("unknown_outputs = x\n")
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs("unknown_outputs = -1\n")


def test_two_lines_fail():
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 2\n")


CASES = Path(__file__).parent / "cases"
SIMULATION = """read 0x0 = 0x001d
read 0x1 = 0x000e
read 0x2 = 0x0000
states_reached = 0 1 2 3 4 5
unknown_outputs = 0
"""


def known_table():
    return (CASES / "register_map.rst").read_text()


def test_reads_a_known_table():
    table = logic_reset.register_table(known_table())
    assert table == {0: ("INTEGER", 0x1D), 1: ("CONTROL", 0x0E), 2: ("GAIN", 0)}
    reads = logic_reset.simulation_reads(SIMULATION)
    assert reads == {0: 0x1D, 1: 0x0E, 2: 0}
    assert logic_reset.reset_problems(table, reads, registers=3) == []


def test_reads_the_register_map_of_the_logic():
    table = logic_reset.register_table(logic_reset.REGISTER_MAP.read_text())
    assert sorted(table) == list(range(16))
    assert table[0x0] == ("INTEGER", 0x001D) and table[0xC] == ("STATUS", 0x8800)


def test_mismatch_is_caught_either_way():
    table = logic_reset.register_table(known_table())
    for value in (0x000F, 0x000D):
        reads = logic_reset.simulation_reads(SIMULATION.replace("0x1 = 0x000e", f"0x1 = 0x{value:04x}"))
        problems = logic_reset.reset_problems(table, reads, registers=3)
        assert problems == [f"register 0x1 CONTROL reads 0x{value:04X}, the register map gives 0x000E"]


def test_unknown_read_fails():
    table = logic_reset.register_table(known_table())
    reads = logic_reset.simulation_reads(SIMULATION.replace("0x2 = 0x0000", "0x2 = 0x00x0"))
    assert reads[2] is None
    assert logic_reset.reset_problems(table, reads, registers=3) == ["register 0x2 GAIN reads unknown bits"]


def test_missing_register_or_read_fails():
    table = logic_reset.register_table(known_table())
    reads = logic_reset.simulation_reads(SIMULATION)
    assert logic_reset.reset_problems(table, reads, registers=4) == [
        "register 0x3 is missing from the register map", "register 0x3 ? was not read"]
    del reads[1]
    assert logic_reset.reset_problems(table, reads, registers=3) == ["register 0x1 CONTROL was not read"]
    with pytest.raises(ValueError):
        logic_reset.simulation_reads(SIMULATION + "read 0x0 = 0x001d\n")


@pytest.mark.parametrize("garble", [
    ("0x001D", "0x01D"),            # a reset of three digits
    ("0x001D", "29    "),           # a reset in decimal
    ("0x0      INTEGER", "0       INTEGER"),   # an address that is not hex
    ("0x2      GAIN   ", "         GAIN   "),  # a name without an address
    ("Reset ", "Value "),           # a column renamed
    ("0x1      CONTROL", "0x0      CONTROL"),  # an address twice
    ("Register map", "Register list"),
])
def test_garbled_table_fails(garble):
    old, new = garble
    text = known_table()
    assert old in text
    with pytest.raises(ValueError):
        logic_reset.register_table(text.replace(old, new, 1))


def test_cut_table_fails():
    text = known_table()
    with pytest.raises(ValueError):
        logic_reset.register_table(text[:text.index("0x2      GAIN")])


def test_reads_the_states():
    assert logic_reset.states_reached(SIMULATION) == [0, 1, 2, 3, 4, 5]
    assert logic_reset.states_reached("states_reached =\n") == []
    with pytest.raises(ValueError):
        logic_reset.states_reached("unknown_outputs = 0\n")
    with pytest.raises(ValueError):
        logic_reset.states_reached(SIMULATION + SIMULATION)


def test_a_run_short_of_lock_fails():
    assert logic_reset.state_problems([0, 1, 2, 3, 4, 5]) == []
    assert logic_reset.state_problems([0, 1, 2, 3, 4, 6, 7])
    assert logic_reset.state_problems([])
