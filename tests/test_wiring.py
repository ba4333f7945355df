import pytest

from polfrac import wiring

LOGIC = """module polfrac_logic (
    input  logic        reference,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    output logic        lock,
    input  logic        sign,
    input  logic        reset_event,
    input  logic        count_clock,
    input  logic [2:0]  prescaler
);
endmodule
"""

TOP = """.subckt polfrac refin outp outn ref pre prescaler2 prescaler1 prescaler0 sign reset_event p1 p0
+ vddh vdd vss
xldo en iref vreg vddh vss ldo
.ends
"""


def test_inputs_and_widths_in_header_order():
    assert wiring.logic_inputs(LOGIC) == [("reference", 1), ("rst_n", 1), ("addr", 4), ("sign", 1), ("reset_event", 1),
                                          ("count_clock", 1), ("prescaler", 3)]


def test_a_top_with_every_port_leaves_none_unwired():
    assert wiring.unwired(wiring.logic_inputs(LOGIC), wiring.top_ports(TOP)) == []


def test_missing_inputs_count_once_each():
    top = TOP.replace(" prescaler2 prescaler1 prescaler0", "").replace(" reset_event", "")
    assert wiring.unwired(wiring.logic_inputs(LOGIC), wiring.top_ports(top)) == ["reset_event", "prescaler"]


def test_a_bus_with_one_bit_missing_is_unwired():
    top = TOP.replace(" prescaler1", "")
    assert wiring.unwired(wiring.logic_inputs(LOGIC), wiring.top_ports(top)) == ["prescaler"]


def test_inputs_named_otherwise_on_the_top_need_that_name():
    assert wiring.unwired(wiring.logic_inputs(LOGIC), wiring.top_ports(TOP.replace(" pre ", " count "))) == ["count_clock"]
    assert wiring.unwired(wiring.logic_inputs(LOGIC), wiring.top_ports(TOP.replace(" ref ", " clock "))) == ["reference"]


def test_register_port_needs_no_top_port():
    assert "addr" not in wiring.unwired(wiring.logic_inputs(LOGIC), ["ref"])


@pytest.mark.parametrize("text", [
    "module other (input logic a);",
    LOGIC.replace("input  logic [2:0]  prescaler", "input  wire [2:1] prescaler"),
    LOGIC.replace("    input  logic        sign,", "    sign,"),
])
def test_garbled_logic_header_fails(text):
    with pytest.raises(ValueError):
        wiring.logic_inputs(text)


def test_no_top_subcircuit_fails():
    with pytest.raises(ValueError):
        wiring.top_ports(TOP.replace("polfrac", "divider"))


def test_the_project_wires_every_input():
    assert wiring.unwired_inputs() == []
