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
