from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRIM = [f"trim{bit}" for bit in range(7, -1, -1)]


def lines_of(path):
    return (ROOT / path).read_text().replace("\n+", " ").splitlines()


def subckt_ports(path, name):
    for line in lines_of(path):
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def instance(path, name):
    for line in lines_of(path):
        fields = line.split()
        if fields and fields[0] == name:
            return fields[1:-1], fields[-1]
    raise AssertionError(f"no instance {name} in {path}")


def test_cell_ports_are_the_shared_order():
    assert subckt_ports("build/netlist/cp_trim.spice", "cp_trim") == ["iref", "icp3", "icp2", "icp1", "icp0", *TRIM,
                                                                        "vcp", "vdd", "vss"]


def test_pfdcp_passes_the_trim_to_the_cell_beside_the_pump():
    ports = subckt_ports("spice/pfdcp.spice", "pfdcp")
    assert ports[ports.index("hsel0") + 1:ports.index("hsel0") + 9] == TRIM
    nodes, cell = instance("spice/pfdcp.spice", "xtr")
    pump, _ = instance("spice/pfdcp.spice", "xcp")
    assert cell == "cp_trim"
    assert nodes == [pump[2], *pump[3:7], *TRIM, pump[10], "vdd", "vss"]


def test_top_passes_the_trim_to_pfdcp():
    ports = subckt_ports("spice/polfrac.spice", "polfrac")
    assert ports[ports.index("hsel0") + 1:ports.index("hsel0") + 9] == TRIM
    nodes, cell = instance("spice/polfrac.spice", "xpfdcp")
    assert cell == "pfdcp" and len(nodes) == len(subckt_ports("spice/pfdcp.spice", "pfdcp"))
    assert nodes[nodes.index("hsel0") + 1:nodes.index("hsel0") + 9] == TRIM
