import math
import re

import numpy as np
import pytest

from polfrac import trim_codes

NA = 1e-9


def unsigned(per_code=33 * NA, zero=0.001 * NA, bend=None):
    """Currents of a linear trim in unsigned code order, with bend(code) added where given."""
    signed = np.arange(-128, 128)
    current = zero + per_code * signed + (np.array([bend(code) for code in signed]) if bend else 0)
    return np.concatenate([current[128:], current[:128]])


def test_code_figures_of_a_linear_trim():
    figures = trim_codes.code_figures(unsigned())
    assert figures["code_na"] == pytest.approx(33)
    assert figures["zero_na"] == pytest.approx(0.001)
    assert figures["step_min"] == pytest.approx(1) and figures["step_max"] == pytest.approx(1)
    assert trim_codes.code_figures(unsigned(per_code=66 * NA))["code_na"] == pytest.approx(66)


@pytest.mark.parametrize("carry", [63, -1, -65])
def test_code_figures_find_the_worst_step(carry):
    # a carry that falls 0.2 codes: the step from it is -0.2 and every other is a little above 1
    figures = trim_codes.code_figures(unsigned(bend=lambda code: -1.2 * 33 * NA if code > carry else 0.0))
    assert figures["worst_code"] == carry
    assert figures["step_min"] == pytest.approx(-0.2 * 255 / (255 - 1.2), rel=1e-6)
    assert figures["step_min"] < 0 < figures["step_max"]


def test_code_figures_refuse_a_backward_or_short_sweep():
    with pytest.raises(trim_codes.TrimError):
        trim_codes.code_figures(unsigned(per_code=-33 * NA))
    with pytest.raises(trim_codes.TrimError):
        trim_codes.code_figures(unsigned()[:255])
    with pytest.raises(trim_codes.TrimError):
        trim_codes.code_figures(np.where(np.arange(256) == 5, np.nan, unsigned()))


def sweep_text(rows=None):
    codes = np.tile(np.arange(256) + trim_codes.CODE_OFFSET, len(trim_codes.VCP))
    currents = np.concatenate([unsigned(per_code=(30 + index) * NA) for index in range(len(trim_codes.VCP))])
    lines = [f" {code:.8e}  {current:.8e} " for code, current in zip(codes, currents)]
    return "\n".join(lines if rows is None else rows(lines)) + "\n"


def test_sweeps_split_the_vcp_values():
    table = trim_codes.sweeps(sweep_text())
    assert table.shape == (3, 256)
    assert [trim_codes.code_figures(row)["code_na"] for row in table] == pytest.approx([30, 31, 32])


def test_sweeps_refuse_missing_and_garbled_rows():
    for rows in (lambda lines: lines[:-1], lambda lines: lines[:5] + ["1.25 nonsense"] + lines[6:],
                 lambda lines: lines[1:] + lines[:1], lambda lines: []):
        with pytest.raises(trim_codes.TrimError):
            trim_codes.sweeps(sweep_text(rows))


def test_the_swept_code_drives_each_bit():
    text = trim_codes.deck(trim_codes.corners()["tt"])
    formulas = dict(re.findall(r"(?m)^btrim(\d) trim\d 0 v = 1\.2 \* \((.*)\)$", text))
    assert sorted(formulas) == [str(bit) for bit in range(8)]
    for code in range(256):
        value = code + trim_codes.CODE_OFFSET
        bits = [eval(formulas[str(bit)].replace("v(code)", repr(value)), {"floor": math.floor}) for bit in range(8)]
        assert bits == [code >> bit & 1 for bit in range(8)]
    assert text.count("dc vcode 0.25 255.25 1 vhold 0.3 0.85 0.275") == len(trim_codes.PUMP_CODES)
    assert "xtr iref icp3 icp2 icp1 icp0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimout vdd 0 cp_trim" in text


def test_corners_follow_the_specification(tmp_path):
    found = trim_codes.corners()
    assert found["ss_hot"] == {"process": "ss", "vdd": 1.14, "temp": 105, "passive": "wcs"}
    assert found["ff_cold"]["passive"] == "bcs" and found["tt"]["passive"] == "typ"
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(trim_codes.TrimError):
        trim_codes.corners(empty)
