import subprocess

import numpy as np
import pytest

from polfrac.raw import read_raw


def write_raw(path, names, table, declared=None, flags="real"):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {declared or len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_reads_columns_by_name(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 3.0, -4.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "i(vdd)"], table)
    vectors = read_raw(tmp_path / "a.raw")
    assert vectors["v(a)"] == pytest.approx([1.0, 3.0])
    assert vectors["i(vdd)"] == pytest.approx([-2.0, -4.0])
    assert vectors["time"] == pytest.approx([0.0, 1e-9])


def test_refuses_a_short_body(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 3.0]])
    path = tmp_path / "b.raw"
    write_raw(path, ["time", "v(a)"], table)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError):
        read_raw(path)


def test_refuses_a_count_mismatch(tmp_path):
    write_raw(tmp_path / "c.raw", ["time", "v(a)"], np.zeros((2, 2)), declared=3)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "c.raw")


def test_refuses_text_and_complex(tmp_path):
    (tmp_path / "d.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "d.raw")
    write_raw(tmp_path / "e.raw", ["frequency", "v(a)"], np.zeros((2, 2)), flags="complex")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "e.raw")


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 1k\nc1 out 0 1p\n.tran 10p 5n\n"
                    ".control\nset filetype=binary\nrun\nwrite rc.raw v(in) v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(tmp_path / "rc.raw")
    late = vectors["time"] > 4.9e-9
    assert vectors["v(in)"][late] == pytest.approx(1.0)
    assert vectors["v(out)"][late] == pytest.approx(1 - np.exp(-4.0), abs=0.02)
