from pathlib import Path

import pytest

from polfrac import stress

ROOT = Path(__file__).resolve().parents[1]

CELLS = """.subckt pair a b out vreg vss
XQ1 out a tail vss npn13G2 Nx=1
XQ2 vreg b tail vss npn13G2 Nx=1
XM1 tail bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt top in out vreg vss
x1 in vss out vreg vss pair
.ends
"""


def test_checks_of_a_known_cell():
    lines = stress.checks(stress.subcircuits([CELLS]), "top", "xdut", ["in", "out", "vreg", "0"])
    assert "let vx[0] = vecmax(w*(v(out) - v(xdut.x1.tail)))" in lines
    assert "let vx[1] = vecmax(w*(v(vreg) - v(xdut.x1.tail)))" in lines
    assert "let vx = 0*vector(2)" in lines
    assert "let lx = 0*vector(3)" in lines
    assert "let lx[0] = vecmax(w*abs(0 - v(xdut.x1.bias)))" in lines
    assert "let lx[2] = vecmax(w*abs(v(xdut.x1.bias) - v(xdut.x1.tail)))" in lines


def test_checks_refuse_a_wrong_node_count():
    with pytest.raises(ValueError):
        stress.checks(stress.subcircuits([CELLS]), "top", "xdut", ["in", "out", "0"])


def test_checks_refuse_text_without_cells():
    with pytest.raises(ValueError):
        stress.subcircuits(["* nothing here\n"])


def test_divider_bench_holds_the_generated_checks():
    text = (ROOT / "benches" / "div.sp").read_text()
    start, stop = text.index(stress.BEGIN), text.index(stress.END) + len(stress.END)
    assert text[start:stop].split("\n") == stress.generated(ROOT)


def test_oscillator_bench_holds_the_generated_checks():
    text = (ROOT / "benches" / "vco.sp").read_text()
    start, stop = text.index(stress.BEGIN), text.index(stress.END) + len(stress.END)
    assert text[start:stop].split("\n") == stress.generated(ROOT, "vco")


def test_unknown_bench_is_refused():
    with pytest.raises(KeyError):
        stress.generated(ROOT, "pfdcp")
